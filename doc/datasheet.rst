amity-steer
===========

amity-steer is the 4-bit current-steering back end of a 400 MS/s delta-sigma
transmit DAC on SKY130. Sixteen unary PMOS cells and one spare turn a
thermometer code into a differential current of 2 mA full scale (125 uA a
cell) into an on-chip load of 200 ohm per side. The cells are calibrated
continuously. Every 16 clock cycles one cell leaves service, is
diode-connected through its cascode with a 125 uA reference sunk from it, and
holds its trim gate on a MIM capacitor, while the spare carries its bit. A
full refresh of the 17 cells takes 680 ns. The IP is meant for a delta-sigma
modulator of 17 levels at an oversampling ratio of 8, with a signal band of
25 MHz.

Block diagram
-------------

::

   IBIAS 25 uA --> steer_bias --VBC VGREF-------------------------------------+
                      +-- CAL: reference sink, PRESET to VSERV, PRECAL to VGCAL --+
   THERM[15:0] --> steer_seq --SEL OFF--> buf_2 --> steer_driver x17 --DP DN--> steer_array --OUTP OUTN--> steer_load
   CLK --> clkbuf_4, clkbuf_8 --CLKD--------------^   CALEN SAMP (buf_1), PRESET PRECAL --^   (2 x 200 ohm)
                                  +-- clkbuf_2 --CLKSEQ--> steer_seq
   RST_N --> steer_seq

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Contents
   * - steer_bias
     - Cascoded mirror from IBIAS, the cascode gate VBC, the reference sink on
       CAL, the replica VGREF of a cell under calibration, the replica VGCAL of
       CAL under calibration, the replica VSERV of B in service, the PRESET
       and PRECAL switches that move CAL between them, and a start-up circuit
   * - steer_cell
     - Main source, trim, cascode, steering pair, calibration switch, guarded
       sampling switch, 0.65 pF hold capacitor at the trim gate G
   * - steer_array
     - The 17 cells drawn common-centroid with dummies (431 x 103 um)
   * - steer_driver
     - Clocked latch on CLKD with low-crossing outputs; OFF turns both
       steering switches off
   * - steer_load
     - res_high_po, 200 ohm a side
   * - steer_seq
     - Synthesised sequencer on sky130_fd_sc_hd: slot counter, pointer of the
       cell under calibration, remapping through the spare, switch phases

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - input
     - 25 uA sunk from the IP through a source impedance
   * - CLK
     - input
     - 400 MHz sample clock
   * - RST_N
     - input
     - Reset of the sequencer, active low, asserted asynchronously and
       released on the second rising edge of CLK
   * - THERM[15:0]
     - input
     - Thermometer code (0 to 16 ones), launched on the rising edge of CLK
   * - OUTP, OUTN
     - output
     - Differential current into the on-chip loads; 1 pF of external
       capacitance a side is assumed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Junction temperature
     - -40 to 85 C
     -
   * - Clock CLK
     - 400 MHz
     - every control of the sequencer changes on the rising edge
   * - IBIAS
     - 25 uA
     - sets the unit current (125 uA) through the bias mirror
   * - Load capacitance
     - 1 pF a side
     - the settling figures assume it
   * - THERM after CLK rising
     - 0.07 to 1.0 ns
     - stable from 0.07 ns (fast corners), valid by 1.0 ns (slow corners);
       see Sequencer

The locked corners of the electrical table are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
85 C, passives low), with ss_hot (ss, 1.62 V, 85 C, passives high) for the
settling, loop and headroom rows. The crossings of the ranges outside them,
skewed process included, were run once on the schematic (``make crossed``,
design notes, "Crossed corners"). At the fs corner and 85 C, the cascode of
the cell under calibration leaves saturation, by 1.3 mV at 1.62 V and by
5.3 mV at 1.98 V (cellop, schematic, passives low at 1.62 V and high at
1.98 V). The
calibration loop stays a diode connection, and the current shift between
calibration and service of one cell stays in line with the other corners
(cellop, schematic), but the margin budget of 50 mV is not met there.

Operation
---------

Rotation
~~~~~~~~

The pointer P names the cell under calibration and steps through 0, 1, ...,
16, one slot of 16 cycles each. Thermometer bit j is carried by cell j, except
that the spare (cell 16) carries bit P while cell P calibrates. In slot 16 the
spare calibrates and every bit is carried by its own cell. At each slot
boundary exactly two bits move, both through the spare.

The sequencer registers SEL and OFF one edge ahead of the drivers, which
retime them on CLKD. CALEN, SAMP, PRESET and PRECAL act on the cells and the
bias directly. In service the code on THERM reaches the drivers on the second
rising edge of CLK after it is launched. Edges are counted at the drivers,
within the slot of the cell P under calibration:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Edge
     - Event
   * - 15 of slot P-1
     - CALEN of P closes while P still steers (make), PRESET lets go
   * - 0
     - P's driver turns both switches off, the spare takes bit P, P-1 returns
       with its own bit
   * - 1
     - CALEN of P-1 opens (break)
   * - 2
     - PRECAL moves CAL to VGCAL, the level of CAL under calibration
   * - 3
     - PRECAL lets go and SAMP of P closes
   * - 13
     - SAMP of P opens and G is held
   * - 14
     - PRESET moves CAL to VSERV, the service level of B

CAL always holds at least one cell, two from the make to the break, and no
cell is ever off its driver and off CAL at once. The window from edge 3 to
edge 13 is 25 ns. Because CAL is pre-set to the service level before the make,
the make moves only the cell-to-cell spread of that level. The charge that
still reaches the outputs at each boundary (the handover glitch) follows the
sign of the bit that moves, and the model counts it.

Power-up
~~~~~~~~

steer_bias holds a start-up circuit, so the bias leaves the state with no
current from any supply ramp. While VBN, the gate line of the nmos reference,
is low, it pulls the cascode gate VBC and the mirror line IBIAS down. Once VBN
carries the reference it lets go, and in operation it draws 1.6 to 4.4 uA and
leaks at most 13 pA into VBC and IBIAS (ff_hot), from the operating point of
the startup bench's deck at tt, ss_cold, ff_hot and ss_hot.

The startup bench of CI run M ramps the supply from 0 V with no initial
condition, IBIAS sunk by a kit nmos mirror, and the extracted array and the
load in place. After a ramp of 20 ns the bias lines are within 10 mV of their
operating point 0.86 to 1.02 us after the ramp ends. After a ramp of 20 us
they follow the supply and have settled when it has. The hold capacitors come
up uncharged, so every hold node starts at VDD, and a cell is within 0.2 % of
its final current 3 to 4 refreshes after a 20 ns ramp (1.7 to 2.4 us).

RST_N may be released at any time after power-up, and a cell calibrated while
the bias still settles is put right by the refreshes that follow. In the
whole circuit at tt, with THERM at code 8 and RST_N released 20 cycles after
the start of a 20 ns ramp, the output of every slot of the third refresh is
within 4.0 % of a unit current of the same slot in the fifth, and from the
fourth refresh on (2.13 us after the start of the ramp) within 0.14 %
(power_up bench, ``signoff sim`` at tt, extracted array).

Reset
~~~~~

While RST_N is low the sequencer is in the calibration state of slot 16: the
spare is off its driver, on CAL, with its sampling switch closed, cells 0 to
15 carry their own bits, and neither pre-set acts. RST_N clears the
synchronised reset at once, and every output register is reset from it, so
the outputs are defined before the first clock edge. Under reset SEL is THERM
itself, so the code reaches the drivers one edge sooner than in service. The
reset is released on the second rising edge of CLK after RST_N rises, and the
sequencer then enters slot 0 through the ordinary handover, 15 edges later.
The first refresh after release calibrates every cell (see the convergence
plot).

Asserting RST_N while the sequencer runs moves CALEN and SAMP to the reset
state at once, while the drivers take OFF and SEL on the next edge of CLKD.
The cell under calibration is then off its driver and off CAL for the rest of
that cycle, at most 2.5 ns. Its current is restored on that edge, and the next
refresh calibrates it again.

Sequencer
---------

steer_seq is synthesised and routed on sky130_fd_sc_hd by the stock
OpenROAD flow (bench flow). It holds a one-hot ring for the cycle of the slot,
the one-hot pointer of the cell under calibration, the mapping of the next
cycle as a register loaded one edge ahead, and the output registers.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Register
     - Contents
   * - cycle[15:0]
     - Cycle of the slot, one-hot, reset synchronously to cycle 2
   * - pointer[16:0]
     - Cell under calibration, one-hot, reset synchronously to the spare
   * - map[16:0]
     - Cell whose bit the spare carries after the next edge, the cell under
       calibration or, from the make on, the next one
   * - cells_q, spare_q
     - THERM through the mapping; the spare's bit is kept as two halves of
       its OR
   * - off, calen, samp, preset, precal
     - Switch phases, reset at once by RST_N to the state of slot 16
   * - running, registered
     - Reset synchroniser, and the select of SEL between THERM (under reset)
       and the registers

The clock pin of the sequencer is CLK itself, with the flow's tree behind it,
so the flops are clocked about when CLKD reaches the drivers. The outputs
must reach the drivers, through their kit buffers (buf_2 for SEL and OFF),
before the next edge of CLKD less the drivers' setup, and must not reach them
before that edge plus the drivers' hold. The driver bench measures both at
the driver's pins as steer_top drives them, each edge of D and OFF apart: a
rising edge needs 256 ps at ss_cold and a falling one at most 13 ps (ff_hot),
and an edge that follows CLKD by 83 ps (ss_cold) or more is left for the next
one (driver bench, schematic, CI run M). The SDC times SEL and OFF to a setup of 0.270 ns rising and 0.025 ns
falling, CALEN, SAMP, PRESET and PRECAL to 0.270 ns, and every output to a
hold of 0.095 ns; rows driver_setup_rise, driver_setup_fall and driver_hold
keep the driver within them. THERM is timed against
CLK at the IP's pin. The flow is timed with a 2.5 ns clock and a 5 % derate,
one corner at a time on the routed block with its extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check (flow bench, CI run M (commit 3b0a9f7))
     - Slack, ns
     - Corner
   * - Setup, the whole block
     - +0.039
     - ss_n40C_1v60 (a register path inside the sequencer)
   * - Setup
     - +0.307
     - ss_100C_1v60
   * - Hold
     - +0.099
     - ff_n40C_1v95
   * - Hold
     - +0.122
     - ff_100C_1v95
   * - Routing DRC and antenna violations
     - 0
     -

THERM is assumed to change between 0.25 ns (a dfxtp_1 launch at
ff_n40C_1v95) and 1.0 ns after CLK rising at the IP's pin. With the routed
block, THERM may change as late as 1.36 ns at the slow corners and no sooner
than 0.07 ns at the fast ones.

The select of the SEL muxes changes once, two edges after the reset releases,
and is given two cycles (a multicycle path), so a late select can let the
next code into the drivers' first edge after the release.

The sequencer draws 1.61 mW of the 8.05 mW in the power row (tt, 400 MS/s),
from its synthesised netlist on the kit's cells (power bench). Wires inside
the sequencer carry no load and the kit's cell netlists give no junction
areas, so its share is likely low.

Electrical characteristics
--------------------------

Every figure below comes from CI run M (commit 3b0a9f7). The whole-circuit rows simulate the
drawn array as extracted (capacitance only) with the schematics of the bias,
drivers and load and the kit's cells, at tt, ss_cold and ff_hot with three
fixed-seed mismatch samples where the row asks for them; SNDR and SFDR come
from the cell-error model, whose parameters come from block runs of the same
extracted array at the same corner and sample. The sequencer's rows come from
its RTL (seq bench) and from its routed layout (flow bench). Min and max are
over every corner and sample of the row; typical is the median at tt. The
table is written by ``python3 -m model.datasheet`` from the run's folders.

.. include:: electrical.rst

The drawn array alone, with every switch and source off, loads each output
with 125 to 132 fF (array_cap bench of the array's own configuration, against
the plan's 400 fF).

Not met
~~~~~~~

The model's per-code levels differ from the transistors' by 0.0092 to
0.0113 LSB at tt, 0.0054 to 0.0074 LSB at ss_cold and 0.0091 to 0.0106 LSB at
ff_hot, over the limit of 0.01 LSB (model_agreement) in two samples at tt and
two at ff_hot. The steps of several codes leave less settling tail per code
than one-code steps, which the model's tail term does not follow; three
forms of that term were tried.

RST_N asserted while the clock runs leaves the cell under calibration off its
driver and off CAL until the drivers' next edge, at most one clock cycle (46
of 60 assertions in the seq bench). The reset state is taken at once so that
every output is defined before the first clock edge, and the drivers take OFF
only on their clock.

At the fs corner and 85 C the cascode of the cell under calibration is out of
saturation (see Operating conditions).

Plots
-----

Each plot is drawn by ``make plots RUN=build/signoff/steer`` from the run
folders of CI run M (commit 3b0a9f7), at the worst corner and sample of its row.

.. figure:: spectrum.png

   Output spectrum of the model at the worst corner and sample for SNDR, with
   the largest in-band spur marked.

.. figure:: terms.png

   In-band SNDR that each error term of the model leaves alone, against the
   ideal modulator (dashed) and the limit of 50 dB (red).

.. figure:: dac_levels.png

   Settled levels of the uniform stream and INL per code, at the worst corner
   and sample for INL.

.. figure:: cell_errors.png

   Cell errors before and after calibration, at the worst corner and sample
   for the calibrated error.

.. figure:: convergence.png

   Current of a cell after each refresh, from a 20 ns supply ramp with its
   hold node at VDD, and with the bias running and its hold node at VSS
   (startup bench, tt).

.. figure:: layout.png

   The drawn array (``make picture``).

.. figure:: seq_layout.png

   The routed sequencer (``make seq_picture``).
