Design notes
============

Each entry is a failure met while the circuit was built, with its cause and
the fix. Figures come from schematic runs of ``bench/cellop.spice`` or of the
benches named.

Trim in weak inversion left the cascode in triode
-------------------------------------------------

A first trim of pfet_01v8_lvt w=48 l=0.35 at gm/ID 12 carried its share at
a Vsg of only 0.36 V (tt) and 0.23 V (ff_hot). In calibration B equals G, so B
sat within 0.4 V of VDD and the cascode had no drain-source voltage left. The
current of a calibrated cell then differed from the reference by 3.2 % at
ff_hot once it returned to service. Because the cascode only holds S while it
is saturated, the trim must have a large Vsg: it is now w=2.4 l=0.35 in strong
inversion at a quarter of the unit current, which puts G 0.6 V below VDD at
ff_hot. Its gm fell to 112 to 141 uS, so the hold capacitor went from about
1 pF to 0.58 pF to keep the loop time constant near 5 ns.

A pfet_01v8 cascode needed its gate at the ground rail
------------------------------------------------------

With the cascode a pfet_01v8, its Vsg of about 1.3 V at ss_cold put VBC at
0.06 V and still left the main source 50 mV into triode. The cascode is
pfet_01v8_lvt, and the VBC diode is a narrow pfet_01v8_lvt, so VDD - S is set
near 0.3 V at every corner. The main source stays pfet_01v8, matched to the
reference branch.

One switch type cannot follow G across the corners
--------------------------------------------------

G in calibration is 0.66 V at ss_cold and 1.34 V at ff_hot. An nfet sampling
switch has almost no overdrive at ff_hot and a pfet one none at ss_cold, the
same failure the second review found for the calibration switch. The
calibration switch, both sampling switches and the clamp of the middle node
are transmission gates.

The reference sink left saturation at ss_cold
---------------------------------------------

A narrow VBNC diode (w=0.5 l=2) put VBNC at 1.43 V and forced the sink's
cascode into triode once CAL fell to 0.37 V. The diode is now w=1 l=2 and
the sink devices are four times wider, so the sink holds to about 0.45 V.

The whole circuit simulated too slowly
--------------------------------------

A first driver of 84 devices brought the whole circuit to about 2150
transistors, and 100 ns took 7.5 minutes of CPU, so one dac run would have
taken two hours. ngspice spends its time in device evaluation at about 56
time points a nanosecond. The whole-circuit decks use the KLU solver, which
cut the factor time by five and the run time by about 1.7 on this circuit.
Device bypass, the gear method and ``xtrtol`` did not help. The driver was
redrawn with 36 devices, the signal buffers became buf_1 and the clock leg
clkbuf_8. A whole-circuit cycle still costs about 4 s of CPU, so the dac
bench takes 8 samples of each code for its levels (the least the
measurement accepts) instead of a whole refresh of 16.

A dynamic driver put clock feedthrough on the outputs
-----------------------------------------------------

A 23-device driver with true single-phase clocking left DP and DN floating
while CLK was low. Each clock edge then moved the gate of the on switch, and
the differential output jumped by 22 mV on the rising edge and fell by 17 mV
on the falling one, about 0.4 LSB, so the full-scale step never settled to
0.25 LSB (settle bench, tt). The driver keeps dynamic nodes only inside the
slave (DT and DS, held by their gate load for half a cycle) and drives DP and
DN from static gates. Each side's pull-up waits for the other side to fall,
so the pair crosses below 0.09 V at every corner (driver bench).

The first clock edges upset the bias
------------------------------------

The sequencer's outputs read 0 until its first edges after reset, so the
spare was neither off nor on CAL for about 4 ns. CAL fell to ground, the
spare's drain floated up and then emptied into OUTN, and the kick on VBC and
VGREF took more than 60 ns to settle, with the output drifting by 4 % over
the settle bench. The VBC diode now carries 100 uA (tau about 8 ns on 5 pF
of cascode gates) and VBN has 0.8 pF of decoupling. The benches start from
the reset state: hold nodes at VGREF, every driver's nodes as after code 0,
and the spare's OFF, CALEN and SAMP held high for the first 10 ns in the
bench harness. The output is then flat to 0.1 mV from the first cycle.

The drivers latched data one edge early at ss_cold
--------------------------------------------------

With the sequencer clocked from its own leg of the clock tree, the drivers'
clock at ss_cold, -40 C arrived after the sequencer's outputs had already
changed, and part of the drivers took the next code one edge early (settle
bench, one settled sample at -194 mV of a full scale of 444 mV). The
sequencer's clock is now buffered from the drivers' clock, so its outputs
always change after the drivers have latched. Setup has most of a cycle to
spare.

The stream raced the sequencer's clock
--------------------------------------

Moving the sequencer's clock behind the drivers' put its edge 0.7 to 1 ns
after the source edge at ss_cold, where THERM and RST_N changed at 1.0 ns. In
one of three ss_cold samples of the dac bench the sequencer left reset one
edge early, and the bench stopped on its check that cell 0 starts sampling on
the expected edge. THERM and RST_N now change 2.0 ns after the source edge.

The master latch of the driver was too weak at ss_cold
------------------------------------------------------

At ss_cold, -40 C the master's transmission gate of minimum width lost to its
keeper within the half cycle, and the output never switched (settle bench).
The gate is twice minimum and the keepers are 4 um long.

Calibration error at ss_cold was above its limit
------------------------------------------------

The first circuit read cal_error 0.22 to 0.42 % at ss_cold against 0.2 %
(dac bench, three mismatch samples), while tt and ff_hot read 0.10 % and
0.16 %. Two causes were measured: the charge shared when SAMP closed moved G
by 23 mV (ss_cold) to 180 mV (ff_hot), which the 11-cycle window did not
remove, and the trim sat in triode, so the impedance at B was about
0.6 Mohm and a calibrated cell shifted on its way back to service. The four
notes below are the repair.

The trim in triode
------------------

With VDD - S near 0.28 V the trim (pfet_01v8_lvt w=2.4 l=0.35, strong
inversion) had -36 to -74 mV of saturation margin at every corner. In
calibration B equals G, so the room of the cascode is the trim's Vsg less
VDD - S, and the trim needs VDD - S above its own vdsat. Both can hold only
if the trim's Vsg less its vdsat exceeds the cascode's vdsat by 100 mV, which
is tightest at ff_hot, where the lvt threshold is 0.27 V. The trim is now
w=24 l=2 (a quarter of the unit current, gm 170 to 240 uS), the main source
w=240 l=2 and the cascode w=480 l=2, and the VBC diode (w=9.5 l=1) puts
VDD - S 56 to 84 mV above the trim's vdsat. At tt, ss_cold, ff_hot, ss_hot,
ff at -40 C and 1.98 V and ff at 85 C and 1.62 V, the trim keeps 56 to 84 mV
and the cascode in calibration 60 to 540 mV (cellop, schematic). The room at
ff_hot is about 130 mV in all, so the impedance at B reaches 4 to 9 Mohm in
service and 1.6 to 8.5 Mohm in calibration, short of the 10 Mohm aimed at; a
cascode of w=720 gave 8 to 11 Mohm but slowed the settling of B (below).

A pre-set to the level of G put B 0.1 V above it
------------------------------------------------

The first pre-set drove CAL to a replica of G. The calibration switch (then
w=4) dropped about 0.1 V at 125 uA, so CAL under calibration sat that far
below G, and a CAL pre-set to G put B 75 mV above its calibration level.
Closing SAMP then still stepped G by 13 mV (dac bench, tt). The replica that
gives VGCAL now ends in a copy of the calibration switch, so it gives the
level of CAL rather than of G, within 0.3 mV at tt, ss_cold, ff_hot and
ss_hot with mismatch off (cellop).

The pre-sets were too weak at the corners
-----------------------------------------

CAL moves by 0.3 V (ss_cold) to 0.5 V (ff_hot) between the service and the
calibration level twice in every slot, and it carries the drain of a cell,
about 0.55 pF in all. In the first mismatch run the VGCAL replica (twice a
cell, 7.2 pF) dipped by 19 to 29 mV at each pre-set, G still stepped by 10 to
24 mV when SAMP closed, and the replica of the service level, a source
follower fed with 25 uA, could raise CAL by only 0.25 V in the cycle before
the make at ss_cold. The make then put up to 0.16 LSB into the settled
sample of cycle 15, and INL read 0.046 to 0.048 LSB at ss_cold (dac bench,
three samples). The service replica is now an on switch at one and a half unit
currents fed by two main sources, with its drain at the output's mid-scale
level through a res_high_po and 8 pF on VSERV. The VGCAL replica is four cells
with 14.4 pF. The pre-set switches are w=16, and the cells' calibration
switches w=8, because both halves of a transmission gate are weak near 0.9 V
at ss_cold. In a three-slot array run (array harness, mismatch off), G steps
by 3.7 mV at ss_cold and 9.7 mV at ff_hot when SAMP closes, and CAL reaches
the service level within 11 mV by the make. The replicas add about 1 mW.

The sampling switch's resistance made a second pole
---------------------------------------------------

With the faster trim the calibration loop had 27 to 39 % of overshoot (step
on CAL, tt, ss_cold, ff_hot). The sampling switches (two series transmission
gates of w=0.5) and the hold node made a pole near the loop's crossover. The
G-side switch is now w=4 and the B-side one w=6, with half-size dummies at G
that take back most of the channel charge, and the hold capacitor is 0.65 pF.
The loop gain then has 68 to 72 deg of phase margin at 21 to 30 MHz (calloop,
ac break at the trim's gate).

The two phases of the sampling switch opened apart
--------------------------------------------------

With the wider switches, the nmos half opened about 0.1 ns before the pmos
half, because the local inverter was the minimum size, and G stepped by
1.5 mV at tt when SAMP opened. The inverter is now w=3/1.5. The hold step is
-0.01 to 0.30 % of the unit current over seven corners (cellop). It is common
to every cell, so it moves the gain and not the cell errors.

The reference sink lost saturation at ss_hot
--------------------------------------------

At ss, 85 C, 1.62 V (a crossing of the specification's ranges), the
calibration switch's drop and a VBNC of 1.36 V left the sink's cascode 10 mV
from triode (cellop). The VBNC diode is now w=1.5 l=2, and the sink keeps at
least 116 mV at every corner tried.

Settling of B when a cell switches
----------------------------------

When a cell moves between OUTP and OUTN, its drain B dips while both
steering switches conduct, and recovers through the on switch with the time
constant of B's capacitance over the switch's gm. Near the top output level
the on switch is close to triode, so B also sits at another voltage on each
side. With the cascode at w=720 the settle bench read 2.01 ns at ss, 85 C, and
a cell toggled on every cycle read 0.5 % less at the ends of the code range
than in the middle (tt, mismatch off), which the dac bench saw as 0.016 LSB
of INL. The driver's pull-ups are now w=2.5, so the pair shares B for under
0.3 ns, and the cascode is w=480, which halves that code-dependent error.

Crossed corners
---------------

The shortest bench of each block was run once at the crossings of the
specification's ranges that the three corners of the rows leave out (``make
crossed``, schematic, no mismatch): ss at 85 C and 1.62 V (ss_hot), ff at
-40 C and 1.98 V (ff_cold), ff at 85 C and 1.62 V (ff_hot_low), and ss and ff
with the resistors and capacitors at the other extreme (ss_cold_passive_low,
ff_hot_passive_high). Only the reference sink failed a margin, at ss_hot
(note above), and it is mended. That case stays in the configuration as the
corner ss_hot with the row saturation_headroom, which the rows without a
corners list (settle, cal_loop_stability, cal_startup) also reach.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim margin, mV
     - Cascode margin under calibration, mV
     - Sink margin, mV
     - Phase margin, deg
     - Droop over 680 ns, %
     - Driver crossing, V
   * - ss_hot
     - 82
     - 242
     - 154
     - 68.1
     - 0.0018
     - 0.14
   * - ff_cold
     - 56
     - 364
     - 116
     - 68.9
     - 0.0011
     - 0.13
   * - ff_hot_low
     - 70
     - 64
     - 136
     - 67.3
     - 0.0004
     - 0.15
   * - ss_cold_passive_low
     - 62
     - 543
     - 126
     - 69.9
     - 0.0011
     - 0.06
   * - ff_hot_passive_high
     - 74
     - 60
     - 139
     - 70.8
     - 0.0012
     - 0.20
   * - sf_1v62_hot
     - 96
     - 294
     - 142
     - 80.8
     - 0.00027
     - 0.12
   * - fs_1v62_hot
     - 69
     - -1.3
     - 149
     - 76.7
     - 0.007
     - 0.18
   * - sf_1v62_cold
     - 80
     - 588
     - 117
     - 82.4
     - 0.00038
     - 0.05
   * - fs_1v62_cold
     - 65
     - 295
     - 122
     - 72.7
     - 0.0027
     - 0.09
   * - sf_1v98_hot
     - 104
     - 289
     - 146
     - 81.7
     - 0.00077
     - 0.18
   * - fs_1v98_hot
     - 73
     - -5.3
     - 153
     - 80.3
     - 0.011
     - 0.23
   * - sf_1v98_cold
     - 89
     - 584
     - 121
     - 83.1
     - 0.0012
     - 0.11
   * - fs_1v98_cold
     - 70
     - 291
     - 125
     - 78.5
     - 0.0037
     - 0.15

The figures come from the cellop, calloop, droop and driver benches of that
run; the rows of sf and fs come from a later run of ``make crossed`` on the
circuit with the mended pre-set, and the note "Skewed corners" below covers
the cascode's figure at fs and 85 C. The on steering switch leaves saturation at the top output level at
ff_hot_low (-143 mV) and ff_hot_passive_high (-102 mV) as at ff_hot, which
the review's case RV-4 covers.

The pre-set to the service level held B through the handover
------------------------------------------------------------

PRESET first stayed on from cycle 14 until the break. Between the make and
the break it tied the drain of each cell on CAL, while that cell steered, to
VSERV. The service level of B moves with the output voltage by up to 34 mV
(ss_cold, the steering switch's drain-induced barrier lowering), so current
left the output through the calibration switch during cycles 15 and 0, and
the settled samples of those cycles moved by up to 0.05 LSB. INL read 0.021 to
0.025 LSB at tt in three mismatch samples. PRESET now acts on cycle 14 alone
and lets go at the make, so CAL joins the next cell within a few mV of its
level and then follows it. INL at tt without mismatch went from 0.021 to
0.005 LSB (dac bench).

Stronger driver pull-ups broke the driver at ff_hot
---------------------------------------------------

To shorten the time both steering switches conduct, the cross-coupled
pull-ups were tried at w=4. Settling at ss, 85 C improved from 1.79 to
1.72 ns, but the driver bench found a logic error at ff_hot, where the
outputs crossed at 0.30 V and both switches were partly off. The pull-ups
stay at w=2.5.

Toggles read the settling of the step as a cell error
-----------------------------------------------------

The dac bench took each calibrated cell's current from its bit toggled on
every cycle. With mismatch off, cells toggled near codes 0 and 16 read up to
0.4 % less than those near code 8 (tt), and a whole-circuit run with the
sequencer held in reset showed the same bow, so it came from the settling of
the step at 2.25 ns and not from the calibration. The measured bit is now held
for two cycles at a time and read on the second, and the raw currents are read
on the second cycle of each ramp step in the same way. The settling of the
step stays in the INL of the uniform stream and in the function rows.

The drawn array
---------------

The entries below come from the drawn array: ``make layout pex`` draws it
with ``layout/steer_array.py``, extracts it in Magic (capacitance only) and
merges its parallel fingers with ``layout/merge_fingers.py``; the benches run
on that netlist through ``signoff sim`` with the array listed as drawn. Each
figure names its bench and corner.

Dummy fingers loaded the nets they ended
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing ended the cascode, the calibration switch, both sampling
switches and the steering pair with a dummy finger on the same diffusion,
its gate and outer strip tied to the end strip. LVS drops such a shorted
device, but the extraction keeps it: each one put its gate and junction
capacitance and its leakage on CAL, B, G, MID or S. CAL carried 678 fF
(array_cap bench, tt) against 143 fF on the schematic, droop at ff_hot read
0.0085 % against 0.0006 %, and the merged netlist held 225 groups of shorted
dummies beside its 340 devices. The dummies are now poly lines beyond the end
of each diffusion, 0.08 um from it and tied to the end strip through li, so
that they make no transistor; the main source rows keep whole dummy fingers
with gate, drain and source on VDD, which load only the supply. The merged
netlist now holds 343 devices, CAL 344 to 366 fF at the three corners
(array_cap), and droop at ff_hot reads 0.0003 % (droop bench, extracted).

The benches ran without the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a checkout where ``make seq`` had not run, the settle bench on the
extracted array found the output still moving at the end of its record: the
compiled sequencer was missing, ngspice only warned that d_cosim had no inputs
and outputs, and every cell stayed on OUTN. ``bench/whole.py`` now stops when
the compiled sequencer is missing.

The output capacitance depended on leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array_cap bench first steered every cell to OUTN with its sources off, so
that OUTN saw the on switches. At ff_hot it read 323 fF on OUTN against
125 fF on OUTP: with no current, the on switch conducts more or less by
corner, and OUTN saw more or less of B through it. Both steering switches
of every cell are now off, so the figure is the off switches' drains and the
wiring on both outputs: 125 to 132 fF against the plan's 400 fF (array_cap,
ff_hot to ss_cold).

The loop bench saw CAL without the array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calloop bench held one cell and the bias, so CAL carried neither the
other cells' calibration switches nor its wiring. It now adds the array on
CAL, VBC, VGREF and the outputs, every cell steering to OUTP with its
sampling switch open, which is one off calibration switch more than the 16
other cells. A first version turned the array's sources off and left its
drains floating: at ff_hot the hold nodes drifted low, the trims pulled the
drains towards VDD, and their calibration switches leaked into CAL, so the
phase margin read 80 deg at a crossover of 12 MHz against 69 deg and 20 MHz
without the array. With the array in service the bench reads 70.0, 73.8, 70.3
and 69.2 deg at tt, ss_cold, ff_hot and ss_hot (schematic, CI run D in the
README), and 71.5 deg at tt on the extraction (with the stronger pre-sets of
attempt 2 below in the bias), where the step's time constant grows from 5.6 to
6.5 ns. The planted fault sampling_switch_phase still reads 57.0 deg at
ff_hot (schematic, with the same bias), and CI run D catches it.

The start-up bench ran over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up bench rotated all 17 cells through five refreshes from each
rail: 330 to 360 s of CPU on the schematic and about 720 s on the first
drawing's extraction at tt,
against a budget of 3 minutes. Cell 0 now calibrates once a refresh and the
spare holds CAL between its slots, joining and leaving with the same
handovers and pre-sets as in the rotation, while the other cells stay in
service from the same rail. The row reads 2 refreshes at tt, ss_cold, ff_hot
and ss_hot as before, in 100 to 107 s of CPU a run (schematic, CI run D), and
2 refreshes at tt in 102 s on the extraction.

The extracted CAL weakened both pre-sets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dac bench on the extraction (two mismatch samples a corner) read
cal_error 0.086 to 0.098 %, 0.059 to 0.067 % and 0.167 to 0.176 %, and inl
0.011 to 0.013, 0.038 and 0.012 to 0.013 LSB at tt, ss_cold and ff_hot. The
same bench on the schematic at tt read cal_error 0.041 to 0.069 % and inl
0.0044 to 0.0050 LSB. The change of G over the last two cycles of the window
(``window_drift_pct``) grew from 0.013 to 0.016 % (schematic, tt) to 0.11 to
0.12 % (tt), 0.10 to 0.12 % (ss_cold) and 0.30 to 0.31 % (ff_hot), and the dip
of VGCAL from 3.3 to 3.7 mV (schematic, tt) to 15 mV (ss_cold) and 26 mV
(ff_hot). CAL carries 356 fF in the extraction (array_cap, tt), 213 fF of it
wiring, against about 240 fF on the schematic with its estimated wire; with
the drain of the cell that joins it, about 0.65 pF moves 0.3 V (ss_cold) to
0.55 V (ff_hot) at each pre-set. At ff_hot the pre-set to VGCAL takes about
360 fC from its 14.4 pF, and the replica restores it with a time constant of
about 15 to 20 ns, so CAL meets G 31 to 32 mV from the calibration level and the
window ends before G settles. At ss_cold CAL was still rising at the make,
about 50 mV below the level that it reached one cycle later.

Attempt 1 was the dummies above. Attempt 2 added about 20 pF of pfet gate
capacitance to VGCAL and 16 pF of nfet gate capacitance to VSERV, both in
inversion at every corner, and widened the PRESET switch to w=32: at ff_hot
the VGCAL dip fell to 17 to 18 mV and cal_error to 0.145 to 0.159 %, but inl
at ss_cold stayed at 0.036 to 0.037 LSB, every inner code 0.02 to 0.04 LSB
below the line through codes 0 and 16, so its main cause is not the pre-set
to VSERV. On the schematic, the clean-clone CI run of that change read
cal_error 0.099 to 0.114 % at ff_hot (0.093 to 0.130 % before it), but inl at
ss_cold 0.0182 to 0.0206 LSB, one sample over its limit where the same three
samples had read 0.019 to 0.020 LSB, so the change was taken out again. The
benches of ``signoff/steer.toml`` therefore went on running the array's schematic,
with the estimated wire loads in steer_top and the bias as it was, and the
extracted array stayed listed in ``signoff/pending`` with these figures. The
next attempts are a CAL line with less capacitance (it runs beside VGREF,
MID and the B straps) and a pre-set that does not draw its charge from the
replica, after the cause at ss_cold is found.

INL at ss_cold came from the settling tail and the stream
---------------------------------------------------------

The settled samples of the dac bench's uniform stream were fitted, sample by
sample, with a level for each code and a term in the step from the previous
code (waves of the extracted dac runs above at ss_cold, and of a short run of
the whole circuit on a random stream of 200 codes at ss_cold, outside CI).
The step's own tail at the sample instant was 0.34 to 0.55 % of the step per
code on the extraction and 0.29 to 0.35 % on the schematic. In a stream that
leaves each code's predecessors unbalanced, that tail lands in the levels:
the bench's stream (seed 1, 8 samples a code) follows code 0 with codes 2.75
above mid-scale on average, code 16 with 2.38 above and code 10 with 3.5
below, so code 10 sits about 6 times the tail per code below the line
through codes 0 and 16. That alone gives 0.033 LSB on the extraction and 0.018
to 0.021 LSB on the schematic, which is the INL that the dac bench read at
ss_cold on both (0.036 to 0.038 and 0.018 to 0.020 LSB); the cell errors after
calibration (at most 0.07 % there), summed over the codes, give under 0.002 LSB. The inner codes lay
below the line because both end codes are followed on average from the middle
in this stream.

The tail is slower than the output's own RC of 200 ohm and about 1.2 pF. In
service B follows the output through the steering switch's finite output
resistance (27 mV for 0.39 V of output at ss_cold, extraction), so B's
capacitance loads the output through that ratio, and B itself settles through
the switch's gm. Most of B's capacitance was the cascode's drain and overlap
(w=480 l=2). The cascode is now w=240 l=1: the same W/L, so the same vdsat and
room, with half the drain and overlap capacitance, and the bias replicas of
the cascode (xref2, xmn2, xvnc2, xrc, xsv2, xqc) follow it at the same density.
On the schematic at ss_cold (a random stream of 60 codes with the sequencer in
reset, outside CI) the tail fell from 0.19 to 0.12 % per code, and a second
tail of the code two cycles back vanished; the drawn B strap's wiring fell
from 95 to 59 fF and S's from 262 to 124 fF. The cost is the impedance at B:
2.6 to 5.4 Mohm in service and 1.2 to 4.5 Mohm under calibration (cellop,
schematic, tt, ss_cold, ff_hot, ss_hot), against 4 to 9 and 1.6 to 8.5 Mohm
before; the current shift between calibration and service stays common to
every cell (0.02 to 0.26 %). The narrower cascode also moved the pole at S up:
the loop's phase margin rose from 69 to 74 deg to 78 to 81 deg (calloop,
extraction). A steering switch of l=0.6 was tried as well and lengthened the
tail (0.25 % per code), because its gate and B capacitance grew more than its
output resistance helped.

steer_top still held the array's estimated wire loads from before it was
drawn (100 fF on each of OUTP, OUTN, CAL, IBIAS, VBC and VGREF), so the runs
on the extraction above counted the array's wiring twice. They are gone now
that every bench runs on the extraction; the estimates of the clock spine and
of the lines from the array to the load stay.

The handover cycle carried the largest sample errors
----------------------------------------------------

In the same fits, the samples of the cycle in which the next cell's CALEN
closes, while that cell still steers, erred by up to 0.06 LSB at ss_cold
(extraction), with a sign that follows the cell's side. PRESET had moved CAL
only to 50 to 75 mV below VSERV when it let go, because its buffer, inverter
and switch took about 0.7 ns to start and its switch was weak near 0.9 V, so
the joining cell charged CAL from its output through its calibration switch
for the rest of the cycle. PRESET's gate is now driven by a buf_4 and an
inverter of twice the width, and its switch is w=32: CAL reaches VSERV within
about 20 mV as the cell joins, and the rms error of that cycle's samples fell
from 0.046 to 0.032 LSB (short random-stream run, extraction, ss_cold).
Holding PRESET on over cycle 15 as well, until the break, brought CAL within
a few mV but ties the joining cell to VSERV while it steers, which moved the
samples at tt before (above); it gained 0.003 LSB rms here and was not kept.
Doubling the VSERV replica's current gained 0.003 LSB rms and was not kept.

Attempt 3, with the narrower cascode, the faster PRESET and the double-counted
wires gone, joined the extraction to every bench. The dac bench on it
(``signoff sim`` outside CI, two mismatch samples a corner) read cal_error
0.038 to 0.040, 0.036 to 0.038 and 0.048 to 0.050 %, and INL 0.0047 to
0.0056, 0.0153 to 0.0157 and 0.0082 to 0.0096 LSB at tt, ss_cold and ff_hot;
the change of G over the window's last two cycles fell to 0.07 to 0.24 %.
INL at ss_cold keeps 0.012 to 0.013 LSB of the stream's imbalance over the
shorter tail, so the aim of 0.01 LSB there is not reached.

The planted loop fault no longer fails its row
----------------------------------------------

The fault sampling_switch_phase patched the cell's schematic alone. Once every
bench ran the extraction, the patched schematic no longer matched the drawn
array, and CI run E (commit f08d7d3) ended in SIGNOFF FAIL on the fault while
every row passed. The patch now moves the same gates in the layout script, and
the fault draws and extracts the array again (``make pex``). With the
narrower cascode, the loop with only the nmos halves of the sampling switches
keeps 65.3 deg at ff_hot, 75.4 deg at ss_hot, 76.4 deg at tt and 81.3 deg at
ss_cold (calloop on the patched copy's extraction, ``signoff sim``), so the
row cal_loop_stability (at least 60 deg) does not catch it. It stays, listed
in ``signoff/pending``.

The model's tail term against the stream
----------------------------------------

The model subtracts from each sample the part of the previous step that has
not settled at the sample instant. One cell stepping through its driver into
the load leaves 0.37, 0.24 and 0.39 % of a one-code step at codes 0, 8 and 15
at ss_cold, 0.20, 0.07 and 0.22 % at tt and 0.19, 0.01 and 0.21 % at ff_hot
(mean of the up and down step, extracted array). A fit of the dac bench's own
uniform streams (a level for each code and a fraction of the step from the
previous code, waves of the dac runs below) found one-code steps near these
end values but steps of several codes with about the mid-scale fraction per
code: 0.18 to 0.24 % at ss_cold, 0.06 % at tt and 0.01 to 0.03 % at ff_hot.
The tail is therefore not linear in the step, and no form tried so far
brings the model's levels within 0.01 LSB of the transistors' at every corner.

Each attempt was applied to the same dac runs (``signoff sim``, extracted
array, mismatch samples 1 and 2 at ss_cold before the bias change of the next
note, samples 1 to 3 at tt and ff_hot after it), with the cell currents of
the same runs' calibration of the array alone. The figures are
``model_error_lsb``, the worse of the ramp (0.0008 to 0.0011 LSB in every
case) and the uniform stream:

.. list-table::
   :header-rows: 1

   * - Tail applied
     - ss_cold
     - tt
     - ff_hot
   * - none
     - 0.0159
     - 0.0051 to 0.0073
     - 0.0082 to 0.0102
   * - attempt 1: the one-code fraction interpolated at the new code
     - 0.0067 to 0.0069
     - 0.0111 to 0.0132
     - 0.0119 to 0.0137
   * - attempt 2: the one-code fraction integrated over the levels that the
       step crosses
     - 0.0080 to 0.0094
     - 0.0117 to 0.0138
     - 0.0127 to 0.0145
   * - attempt 3: the mid-scale fraction for every code of the step (kept)
     - 0.0094 to 0.0109
     - 0.0091 to 0.0113
     - 0.0088 to 0.0108

The fraction interpolated at the mean of the old and new code, or at the old
code, did worse than attempt 1. Adding the handover and CAL-move terms, with
the block runs' figures at tt without mismatch, moved the figure at tt by at
most 0.0011 LSB, and the calibrated cell currents of the dac run and of the calibration run
differ by at most 0.023 % of the unit current (tt, sample 1), which moves a
level by less than 0.001 LSB. The model keeps attempt 3, whose worst case is
the smallest and which the stream fit supports for steps of several codes,
and the row model_agreement stays in ``signoff/pending`` with its figures.
In CI run G (commit 60f1c75, after the bias change) it read 0.0039 to 0.0057
LSB at ss_cold, 0.0091 to 0.0113 LSB at tt and 0.0088 to 0.0108 LSB at ff_hot.
What remains at tt and ff_hot, where the tail is small, is 0.005 to 0.010 LSB
and is not explained yet; point samples of the handover cycle, which the
model books as charge over the whole period, are the next suspect.

The one-code tail is sensitive to the solver and to the clock's edge: the
trapezoidal rule at the whole-circuit benches' tolerance puts up to 10 % of
error on a single tail sample, so the tail run uses gear with reltol 1e-4
(within 1 % of 1e-5), and 130 fF more on CLKD raised the tail by about a
fifth, so the 16 drivers that the run leaves out stand as 120 fF on CLKD,
which gives the whole circuit's CLKD rise of 0.54 ns at ss_cold.

The pre-set left CAL off the service level at the make
-------------------------------------------------------

The handover run of the model bench reads the charge of the boundary into
slot 8 on the extracted array, with the drivers of cells 7, 8 and the spare.
Without mismatch it read 21.3, -9.6, 3.4 and -22.1 fC at ss_cold for the
moving bits (0,0), (0,1), (1,0) and (1,1), over the budget of 15 fC a boundary.
When the leaving cell's calibration switch closes at the make, CAL and that
cell's drain share their charge, and the difference is paid from the output
that the cell steers. A probe run with an ideal pre-set (a switch model and
100 pF on VSERV, outside the project) left at most 7.1 fC at any corner, so
the pre-set was the main cause.

Releasing PRESET 0.6 ns ahead of the make showed three errors. The PRESET
switch left -14, -18 and -27 mV on CAL when it opened (ss_cold, tt, ff_hot);
at tt its nmos half alone gave -36 mV and its pmos half +14 mV. The charge of
CAL, about 130 fC at ss_cold and 300 fC at ff_hot, moved VSERV on its 8 pF by
-16, +10 and +38 mV, and the replica recovers with a time constant of about
10 ns. The replica, fed by main sources alone, also sat 2 to 6 mV below B in
service.

Attempt 1 gave VSERV 32 pF of MIM capacitor: 15.5, -7.2, 0.8 and -16.3 fC at
ss_cold. Attempt 2 also ran the replica at two unit currents from two main
sources and two trims at VGREF, through two cascodes and two steering
switches: 13.4, -6.4, 0.0 and -14.2 fC at ss_cold, but 8.3 and -8.3 fC at tt
for (0,0) and (1,1). Attempt 3, which is kept, adds 32 pF of nfet gate under
the MIM capacitor on VSERV and dummies on CAL that turn on just after the half
of the PRESET switch that each cancels, an nfet on PRESETB and a pfet on a
second inverter. VSERV now moves by -3.0, +1.6 and +6.6 mV at the pre-set. A
dummy width of 0.3 of the switch (9.6 um) left the least charge over the
corners; 6.4 um left 10.9 fC at ss_cold and 12.8 um 10.6 fC at ff_hot.

.. list-table:: Handover charge after attempt 3, fC (handover bench, extracted
   array, schematic bias, no mismatch)
   :header-rows: 1

   * - Corner
     - (0,0)
     - (0,1)
     - (1,0)
     - (1,1)
   * - tt
     - 1.9
     - -2.8
     - 1.1
     - -1.9
   * - ss_cold
     - 8.3
     - -3.7
     - -2.6
     - -9.2
   * - ff_hot
     - -6.1
     - -2.6
     - -0.1
     - 6.1

The replica draws 62.5 uA more, CAL carries about 40 fF more, and the loop's
crossover fell by 3 % (calloop, extracted); settle and headroom did not
change. The dac bench at ss_cold without mismatch read cal_error 0.043 % and
INL 0.011 LSB afterwards (extracted). What remains at ss_cold lies mostly in
the driver: the returning cell's current reaches the output about 0.08 ns
after the leaving cell's has stopped, because the OFF path lifts the on
switch's gate sooner than the return path lowers the returning cell's. That
gap carried about 10 fC of the charge before the fix (steering switch
currents, extracted).

The droop figure is mostly the bias settling
--------------------------------------------

A held cell's current in the droop bench at ff_hot changes by 0.0035 % of the
unit current over one refresh, but most of that is VBC still settling after
the run starts (-3.5 nA between 60 and 100 ns). The hold node itself leaks at
about -9 V/s, which is about 0.0008 % over a refresh, and the CAL moves kick
the hold nodes by 3 to 30 uV (block runs of the model bench at ff_hot,
extracted array). The row droop holds either way. The droop run was not
changed; the model's droop term reads the hold node's drift from 100 ns after
the hold instead, times the trim's gain.


The sequencer missed 2.5 ns at the slow corners
-----------------------------------------------

The first sequencer decoded the slot boundary from the counter and muxed the
pointer into the mapping in the same cycle as the AND with THERM and the
16-input OR into SEL[16]. The counter had an async-set flop, whose
clock-to-output at ss_n40C_1v60 is 1.2 to 1.5 ns against 0.67 ns for
dfxtp_1. Synthesised and timed with an ideal clock and a 5 % derate, the path
arrived at 3.77 ns, -1.63 ns of setup slack at ss_n40C_1v60 and -0.88 ns at
ss_100C_1v60. The mapping of the next cycle is now a register (``map``) loaded
one edge ahead from the counter and the pointer, and the counter and the
pointer take the synchronised reset synchronously, so only THERM AND the
mapping and the OR lie before SEL and no async-set flop sits on a timed path.
An Icarus run of the old and the new RTL side by side, 20000 cycles of random
codes with resets at random cycles, gave the same outputs on every edge after
the synchroniser had released (12508 edges compared).

The first routed flow (bench flow) still missed by 2.31 ns at ss_n40C_1v60.
The sequencer was clocked from CLKD through a clkbuf_2, and its own tree added
0.8 ns, so its flops were clocked 1.4 ns after the drivers latched, while the
outputs still had to reach the drivers, through a buf_1 of 0.54 ns, 0.36 ns
before their next edge. These steps followed, each timed on the routed block
at ss_n40C_1v60:

.. list-table::
   :header-rows: 1
   :widths: 70 15 15

   * - Change
     - Setup slack, ns
     - Worst path
   * - First routed flow
     - -2.31
     - the SEL mux to sel[5]
   * - Sequencer's clock from CLK through its clkbuf_2
     - -1.32
     - the SEL mux's select
   * - CLK itself into the sequencer's tree, the select of the SEL mux given two
       cycles, no reset on the SEL registers
     - -0.24
     - THERM to the spare's bit, behind a hold buffer
   * - The flow's session held to each corner's own latency of CLKD, the
       mapping's select registered
     - -0.15
     - the 16-input OR of the spare's bit
   * - One-hot ring for the cycle, the spare's OR split over two registers
     - -0.42
     - the synchronous reset of 40 registers from the synchroniser
   * - Those registers reset with the outputs, bits that come up set inverted
     - -0.62
     - a 10-input decode of the ring into the sampling window
   * - Sampling window set and cleared by single bits of the ring, pins 4 um
       clear of the rails at the core's edge
     - +0.010
     - THERM through the SEL mux to sel[3], used under reset

Each step was checked against the first RTL in Icarus as above, and by the
self-checking bench. The margin at ss_n40C_1v60 is thin: the THERM paths
assume the modulator launches THERM within 1.0 ns of CLK, and the outputs
that the drivers' buf_1 must carry to a driver 0.36 ns ahead of its edge. Two
routes of the block also ended with met2 and met3 pins of the top and right
edges too close to the rails of the core's last row, which the router could
not mend; a core margin of 4 um keeps them apart.

Outputs reset at once, drivers on the next edge
-----------------------------------------------

The first sequencer had no reset on its output registers, so every output was
unknown under reset until the second clock edge (70 bits in Icarus), which the
whole-circuit harness hid by forcing the spare's state for 10 ns. The output
registers are now reset from the synchronised reset, which RST_N clears at
once, to the state of slot 16. The three spare bits that come up set are
stored inverted, so every output register is an async-reset flop. SEL cannot
be held under reset, because cells 0 to 15 carry their own bits there and the
dac bench reads their raw currents by toggling them, so SEL is THERM itself
through a mux while the reset lasts. Under reset the code therefore reaches
the drivers one edge sooner than in service, and the whole-circuit benches
write THERM with that latency up to the edge where the sequencer takes SEL
from its registers (``bench/whole.py``). Icarus takes the asynchronous reset
only on an edge of RST_N, so the whole-circuit benches give it one just after
time zero and hold the spare's three bits at their reset level until the
logic's first outputs, 0.5 ns later. Without that, the operating point left
CAL with no cell, the spare's hold node fell by 0.35 V when it joined, the
replica of VGCAL took 100 ns to recover, and the raw cell errors of a run
without mismatch read up to 1.1 % in place of 0.02 %.

The price is a gap at an assertion while the clock runs. RST_N clears CALEN
of the cell under calibration at once, while its driver keeps the OFF that it
latched until the next edge of CLKD, so the cell is off its driver and off CAL
for the rest of that cycle. The self-checking bench found it at 46 of its 60
random assertions (``seq.reset_path_gaps``); the other 14 fell while the spare
calibrated or under the synchroniser. The gap cannot be closed in the RTL:
outputs that are defined before the first edge can depend, while RST_N is low,
only on THERM and on registers that RST_N holds at their reset value, and so
cannot remember which cell was off its driver. A driver with a reset input
would close it. Under reset the output carries no signal, and the first
refresh after release calibrates every cell again, so the gap is stated in the
datasheet and stays listed in ``signoff/pending``.

Skewed corners
--------------

``make crossed`` also runs sf and fs at both ends of supply and temperature,
with the passives low at 1.62 V and high at 1.98 V. At fs and 85 C the
cascode of the cell under calibration leaves saturation (cellop, schematic):
-1.3 mV at 1.62 V and -5.3 mV at 1.98 V. The pmos devices are slow and the
nmos sink fast there, so the trim needs the largest gate drive of any corner
(G and B at 1.00 V under calibration at 1.62 V), and the cascode, whose gate
VBC sits one diode below the trim's source, is left with the difference. The
trim's own margin there is 69 mV, so the two margins add up to 68 mV, and no
setting of VBC gives both the 50 mV of the budget. Under calibration the
impedance at B falls to 0.5 Mohm, but the calibration stays a diode
connection, and the current shift between calibration and service of one
cell reads 0.21 % and 0.11 %, within the 0.12 to 0.31 % of the other skewed
corners. The datasheet states the case in its operating conditions.

The harness's clock tree took the array's mismatch draws
--------------------------------------------------------

The kit buffers that stand for the sequencer's clock tree were first placed
in the whole-circuit deck ahead of the IP. ngspice draws mismatch in the order
of the flattened netlist, so the array in the whole circuit no longer drew
the devices of the array-alone decks, and every dac run of a CI run stopped
on its own check (cell 9 read 0.497 % in the dac run and 0.024 % in the
calibration run, tt, sample 1). The buffers now follow the IP in the deck,
and CI run I read the same cell in both runs within 0.014 % of the unit
current. The same CI run stopped the power bench at its 30-minute time-out,
because the sequencer's gate-level run doubled its CPU time; it has 60.

The bias did not start from a supply ramp
-----------------------------------------

Every bench used to start from a DC operating point with an ideal 25 uA sink
on IBIAS, which has no solution without current, so the solver always found
the working state. With the supply ramped from 0 V in 20 ns or 20 us, no
initial condition and IBIAS sunk by a kit nmos mirror, the bias stayed dead at
tt from both ramps and at ff_hot from the 20 ns ramp (startup bench, extracted
array): VBC sat within 40 to 90 mV of VDD, VBN at 0.03 to 0.40 V, and the
bias lines were up to 1015 mV from their operating point. VBC is pulled down
only by xvbc2, whose gate VBN is fed through cascodes that VBC itself gates,
and IBIAS reaches its mirror only through xref2, also gated by VBC, so the
state with no current holds.

A start-up now pulls VBC down while VBN is low. VBN drives a detector (xsu3,
half of xmn4) against a weak pfet pull-up, whose output SU gates the
pull-down and sits at 13 to 52 mV in operation. With VBC alone pulled, the
bias started at every corner, but a 20 ns ramp lifts the mirror gates on
IBIAS to VDD, and the 25 uA of the sink alone took 1.2 us to bring them down,
so at tt cell 0 was still 8 uA from its final current between the last two
of five refreshes. SU therefore pulls IBIAS down too. Pull-downs on IBIAS from
w=0.5 to w=4 all settled the bias lines within 10 mV 0.85 to 0.98 us after the
start of the ramp (tt, ss_cold, ff_hot), because the last part is the IBIAS
line's own time constant, about 0.2 us.
w=2 was kept. The bias lines now end within 0.5 mV of the operating point
from both ramps at the four corners of the configuration and at the twelve of
``make crossed``, and cal_startup reads 3 to 4 refreshes from the power-up
against 2 from the operating point before. The whole circuit at tt, started
from a 20 ns ramp with THERM at code 8 (power_up bench), gives the same output
in every slot as in the fifth refresh within 0.14 % of a unit current from the
fourth refresh on.

The drivers' setup in steer_top was not the driver bench's
----------------------------------------------------------

The SDC held every output of steer_seq to a drivers' setup of 358 ps at
ss_cold, from a driver bench that drove D through a buf_2 and clocked one
driver from a clkbuf_4 with 10 fF. In steer_top D and OFF come through a
buf_1, and CLKD through the clkbuf_4 and the clkbuf_8 onto 17 drivers and
100 fF of spine. The driver bench now drives them so and bisects each edge of
D and OFF apart, with a probe driver on each. On the driver as it stood, a
rising D needed 856 ps and a rising OFF 950 ps at ss_cold, a falling one 200
and 416 ps; with those figures in the SDC the routed sequencer had -0.356 ns
of setup slack at ss_n40C_1v60 (flow bench).

Two causes lay in the drive and in the latch. The master latches held DM and
OM with static keepers of w=0.42 l=4, whose gates loaded DMB and OMB with
about 28 fF each while the pass gate fought them, and OFF's master inverter
was half the size of D's. The buf_1 gave D and OFF a slow edge into the
driver's input, which the pfet half of the pass gate, lvt at l=0.35, passes
only near its top. Setup of a rising D and a rising OFF and the largest
hold, ps, driver bench at ss_cold (schematic):

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Driver and drive
     - Rising D
     - Rising OFF
     - Hold
   * - Static keepers, buf_1 (as it stood)
     - 856
     - 950
     - -3
   * - Static keepers, buf_4
     - 434
     - 547
     - 46
   * - Clocked keepers, OFF's inverter as D's, buf_1
     - 378
     - 397
     - 55
   * - The same with buf_2 (kept)
     - 238
     - 256
     - 83
   * - The same with buf_4
     - 191
     - 209
     - 84

A first form of the bench, which probed D alone, also tried a static keeper of
l=1 (with the buf_1 the master never turned at ss_cold), a master pfet of
w=1.68 (761 ps) and a clkbuf_16 for CLKD (806 ps; it also brings CLKD 0.19 ns
earlier at ss_n40C_1v60, which the outputs lose as setup slack). The clocked
keepers are of minimum size and off while the master is open, so the pass
gate no longer fights them. buf_2 was kept over buf_4 for its smaller hold at
the fast corner (19 against 27 ps at ff_hot). The two keeper gates on CLK
raise the clock pin's charge from 6.7 to 7.8 fF and the clock-to-output by 3
to 5 % (DP falling 367 against 350 ps at ss_cold); the crossing moved by at
most 2 mV. In steer_top's drive the pair crosses at 0.078 V (ss_cold) to
0.219 V (ff_hot), with the old latch as with the new, where the light clock of
the earlier bench gave below 0.09 V: CLKD's edge is slower there.

The SDC now takes a rising and a falling setup and the hold from the driver
bench with about a bisection step to spare, and the boundary table gives the
buffers of SEL and OFF apart from those of CALEN, SAMP, PRESET and PRECAL,
which it had counted as the buf_1 of SEL. The flow bench then gave +0.039 ns
of setup slack at ss_n40C_1v60 (a register path inside the sequencer; the
outputs +0.15 ns at worst) and +0.307 ns at ss_100C_1v60.

In CI run M (commit 3b0a9f7) every row held where it held before. INL at
ss_cold rose from 0.0109 to 0.0118 LSB (CI run K) to 0.0127 to 0.0140 LSB and
settle at ss_cold from 1.77 to 1.80 ns, with the later edges of the drivers;
the cause was not run down further. model_agreement read 0.0054 to 0.0113
LSB against 0.0057 to 0.0118 before.
