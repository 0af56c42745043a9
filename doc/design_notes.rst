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

Calibration error at ss_cold is above its limit
-----------------------------------------------

cal_error reads 0.22 to 0.42 % at ss_cold against 0.2 % (dac bench, three
mismatch samples), while tt and ff_hot read 0.10 % and 0.16 %. Two causes
were measured and are not fixed yet. When SAMP closes, B and CAL still sit
at the service level, and the charge they share moves G by 23 mV (ss_cold)
to 180 mV (ff_hot), which the 11-cycle window does not fully remove. And the
cascoded cell has about 0.6 Mohm of output resistance against the 10 Mohm
budget (calloop, startup and droop runs), because the trim works at the edge
of triode, so the calibrated current moves when B returns to the service
level. Both act through each cell's own devices, so their spread reaches the
cell errors. The rows cal_error and inl stand in the pending list with these
figures.
