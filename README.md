# amity-steer

amity-steer is the 4-bit current-steering back end of a 400 MS/s delta-sigma
transmit DAC on SKY130. Sixteen unary PMOS cells and one spare turn a
thermometer stream into a differential current of 2 mA full scale (125 uA a
cell) into 200 ohm per side. The cells are calibrated continuously: every 16
clock cycles one cell leaves service, is diode-connected through its cascode
with the reference current forced through it, and holds its trim gate on a MIM
capacitor, while the spare carries its bit. A full refresh of 17 slots takes
680 ns.

```
 IBIAS 25 uA --> steer_bias --VBC VGREF (VBP is the IBIAS line)---------------------+
                    +-- CAL: reference sink, PRESET to VSERV, PRECAL to VGCAL ------+
 THERM[15:0] --> steer_seq --SEL OFF--> buffers --> steer_driver x17 --DP DN--> steer_array --OUTP OUTN--> steer_load
 CLK --> clock buffers --CLKD---------------------------^   CALEN SAMP PRESET PRECAL --^        (2 x 200 ohm, 1 pF bench)
 RST_N --> steer_seq
```

| Block | File | Contents |
|---|---|---|
| steer_bias | spice/steer_bias.spice | Cascoded mirror from IBIAS, VBC diode, reference sink on CAL, VGREF replica of a cell under calibration, VGCAL replica of four cells under calibration with their calibration switches, VSERV replica of an on switch, the PRESET and PRECAL switches, a start-up that opens VBC and IBIAS while VBN is low |
| steer_cell | spice/steer_cell.spice | Main source, trim, cascode, steering pair, calibration switch, guarded sampling switch with dummies at G, 0.65 pF hold capacitor |
| steer_array | spice/steer_array.spice, layout/steer_array.py | 17 cells; drawn common-centroid, extracted and simulated as drawn |
| steer_driver | spice/steer_driver.spice | Clocked latch, low-crossing outputs, OFF turns both switches off |
| steer_load | spice/steer_load.spice | res_high_po, four segments of 2.25 squares a side, 200 ohm |
| steer_top | spice/steer_top.spice | Hierarchy, kit clock and signal buffers, estimated wire loads |
| steer_seq | rtl/steer_seq.sv | Slot counter, one-hot pointer, remapping through the spare, switch phases |
| modulator | model/modulator.py | Third-order error-feedback modulator, 17 levels, OSR 8, and the in-band SNDR and SFDR |
| cell-error model | model/cell_model.py | Differential output of every sample from the cell currents and the error terms below |

## Rotation and handover

Every control changes on a rising edge of CLK. Edges are counted within the
slot of the cell P under calibration.

| Edge | Event |
|---|---|
| 15 of slot P-1 | CALEN of P closes while P still steers (make), PRESET lets go |
| 0 | P's driver turns both switches off, the spare takes bit P, P-1 returns with its own bit |
| 1 | CALEN of P-1 opens (break) |
| 2 | PRECAL moves CAL to VGCAL, the level of CAL under calibration |
| 3 | PRECAL lets go and SAMP of P closes |
| 13 | SAMP of P opens and G is held |
| 14 | PRESET moves CAL to VSERV, the service level of B |

The window from edge 3 to edge 13 is 10 cycles (25 ns). PRESET holds CAL only
on the edge before the make, so that CAL does not tie the drain of a steering
cell to VSERV, whose level misses the cell's own by up to 34 mV at the ends of
the output range. RST_N puts every output at once in the state of slot 16,
with the spare off its driver, on CAL and sampling, and cells 0 to 15 on their
own bits; under reset SEL is THERM itself, one edge sooner than in service.
Release enters slot 0 through the ordinary handover. An assertion while the
clock runs leaves the cell under calibration without a current path until the
drivers' next edge (design notes, "Outputs reset at once, drivers on the next
edge"). The datasheet, `doc/datasheet.rst`, describes the IP as a whole.

## Cell-error model

The model gives in-band SNDR and SFDR, which records too long for a transistor
run decide. It follows the rotation sample by sample: thermometer bit j is
carried by cell j, except that the spare carries bit P while cell P
calibrates, and the output is i(OUTP) - i(OUTN), (2k - 16) unit currents at
code k. To each sample it adds these terms, each from a block run that the
model bench makes at its own corner and mismatch sample through the kit's
models and the extracted array:

| Term | Applied as | Block run |
|---|---|---|
| static | the calibrated current of each cell in service | one calibration of the 17 cells of the array alone, each read in the slot after its own |
| droop | the rate of change of a held cell's current times the time since its hold | the drift of a held cell's hold node over one slot, from 100 ns after its hold, times the trim's gain |
| ktc | a new draw of gm sqrt(kT/C) at each calibration of a cell | trim gm and the capacitance at G (ac) |
| compliance | each cell's current times g(V), V its output's voltage, solved at every sample | dc sweep of one cell in service from 0 to 0.6 V at its output |
| tail | the share of a one-code step still missing at the sample, times the step in codes | one cell stepping through its driver into the load at mid-scale |
| handover | q(b_ret, b_leave) / T at each slot boundary, from the bit that the joining cell takes and the bit that the leaving cell carried | the four values of the two moving bits, with the drivers of the moving cells |
| coupling | ((2k - 16) q + q0) / T on the edges where PRECAL and PRESET move CAL, and a shift of the cells in service while the bias recovers from edge 3 to edge 13 | the array steering at codes 4 and 12 while CAL moves |
| noise | white noise with the in-band power of the output's thermal noise | .noise of the array in service with the bias and the load (without KLU), an estimate because ngspice has no periodic noise analysis |

The stream is the modulator's -3 dBFS tone on bin 513 of 2^15 samples
(6.262 MHz). SNDR and SFDR come from a Blackman-windowed FFT over 0 to 25 MHz:
the tone is its main lobe of 7 bins, bins 0 to 3 count as neither signal nor
noise, and a spur is summed over a main lobe like the tone. The model bench
fails if the ideal stream gives less than 66 dB, and prints the clipped
samples of the modulator, the four handover charges, and the SNDR that each
term leaves alone.

The dac bench checks the model against the transistors on its own two streams
(row model_agreement). It runs the same calibration of the array alone and the
same tail run, whose decks instantiate the array, the bias and the load first
and in the same order as steer_top, so that ngspice draws the same mismatch
for them as in the whole circuit. It prints one cell's raw error from both
runs (`raw_cell_dac_pct`, `raw_cell_block_pct`) and fails when they differ by
more than 0.05 % of the unit current. `model_error_lsb` is the larger of the
largest per-code difference before calibration (the ramp under reset) and
after it (the uniform stream), each set of levels put on its own line through
codes 0 and 16. Beside it the bench prints the same comparison with the tail
term left out (`model_error_no_tail_lsb`) and with every cell at the mean
current (`model_error_nominal_lsb`).

## Layout

![steer_array as drawn](doc/layout.png)

(`doc/layout.png` is generated by `make picture` with `layout/picture.py` in KLayout.)

`layout/steer_array.py` draws steer_array with gdstk from the sizes in
`spice/steer_cell.spice` (431 x 103 um, `make layout`; the GDS is built, never
committed). Each of the 17 cells has a column: the spare in the middle, the
others alternately on either side. The main sources lie in three rows at the
bottom; each cell's source is split into two halves, placed in its own column
and the mirror column about the middle, so that a linear gradient along the
rows cancels within the cell, and every cell has the same share of each row.
The rows end in dummy fingers on VDD. Above them run the S tracks, then in
each column the cascode (folded into rows), the trim, the hold capacitor with a
dummy capacitor on VDD at each end of the row of capacitors, the switch
section, and at the top the steering pair between the OUTP and OUTN lines,
which run the whole width with VDD lines beside them, as do CAL and VGREF. The
other devices end in dummy poly lines that make no transistor. A metal3 plane
on VDD covers the sources, cascodes, trims and capacitors.

`make pex` extracts it in Magic (capacitance only, `signoff extract`) and merges
parallel fingers into one instance each (`layout/merge_fingers.py`, tested in
`tests/test_merge_fingers.py`), which keeps every capacitor and device size
and shortens the netlist from 1221 to 343 devices. `signoff/steer_array.toml`
checks the array alone: DRC in KLayout and Magic, LVS in netgen, the
extraction, the row output_capacitance (array_cap bench: 125 to 132 fF on each
output with every switch off, against the plan's 400 fF) and the planted layout
fault hold_plate_open, which LVS catches.

## Results

Every bench of `signoff/steer.toml` that holds the array runs its extraction:
the array drawn by `layout/steer_array.py`, extracted in Magic (capacitance
only) with its parallel fingers merged (`make pex`). The bias, drivers, load
and kit cells are schematics, with the wires from the array to the load and
the clock spine estimated in steer_top. The figures below are from CI run M:
`bash .ci/run` on a clean clone of commit 3b0a9f7 with an empty HOME, on this
machine's 8 cores, with three fixed-seed mismatch samples a corner for the dac
and model benches. It ended in SIGNOFF PASS for `signoff/steer_array.toml` and
SIGNOFF OPEN for `signoff/steer.toml` (pending items only), after 2465 s (41 minutes) of
tests. The planted faults preset_left_out (sndr 38.4 to 52.1 dB, six of nine runs under the limit) and sampling_window_late (3162 failed checks in the seq bench) failed their rows as they should; sampling_switch_phase stays a listed miss. The datasheet, `doc/datasheet.rst`, gives the same figures by
row with the IP's pins, conditions and timing.

| Row | Limit | Circuit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| sndr | at least 50 dB | model from block runs on the extracted array | 68.2 to 69.5 dB | 65.6 to 67.1 dB | 64.7 to 64.9 dB |  |
| sfdr | at least 56 dBc | model from block runs on the extracted array | 79.1 to 79.3 dBc | 72.8 to 73.5 dBc | 67.8 to 67.9 dBc |  |
| sndr_stretch (printed) | at least 54 dB | model | met | met | met | |
| model_agreement (pending) | at most 0.01 LSB | model against the extracted array | 0.0092 to 0.0113 LSB | 0.0054 to 0.0074 LSB | 0.0091 to 0.0106 LSB |  |
| cal_error | at most 0.2 % | extracted array | 0.033 to 0.047 % | 0.038 to 0.043 % | 0.028 to 0.053 % |  |
| raw_error (printed) | none | extracted array | 0.48 to 0.90 % | 0.56 to 1.07 % | 0.43 to 0.79 % |  |
| droop | at most 0.1 % | extracted array |  |  | 0.0036 % |  |
| settle (worse of -40 C and 85 C) | at most 2.0 ns | extracted array | 1.49 ns | 1.80 ns | 1.20 ns | 1.80 ns |
| inl | at most 0.02 LSB | extracted array | 0.0056 to 0.0070 LSB | 0.0127 to 0.0140 LSB | 0.0077 to 0.0097 LSB |  |
| function_tt, function | at most 0.5 LSB | extracted array | 0.038 LSB | 0.034 LSB | 0.033 LSB |  |
| power | at most 10 mW | extracted array, sequencer as kit cells | 8.05 mW, of which the sequencer 1.61 mW | | | |
| cal_loop_stability | at least 60 deg | extracted array | 79.4 deg | 81.4 deg | 79.5 deg | 77.9 deg |
| bias_startup | at most 10 mV | extracted array, bias and load from supply ramps of 20 ns and 20 us | 0.08 mV | 0.00001 mV | 0.33 mV | 0.19 mV |
| cal_startup | at most 4 refreshes | extracted array, from a 20 ns supply ramp and from the operating point | 3 | 3 | 4 | 4 |
| cal_headroom (own row) | at least 0 mV | extracted array | 134 mV | 124 mV | 52 mV |  |
| saturation_headroom (own row) | at least 50 mV | schematic of one cell and the bias | 84 mV | 75 mV | 56 mV | 90 mV |
| hold_before_preset (own row) | at least 1 edge | sequencer | 1 edge | | | |
| output_capacitance (steer_array.toml) | at most 400 fF | extracted array alone | | 132 fF | | |
| sequencer_bench | at most 0 checks | RTL, reference model | 0 checks | | | |
| sequencer_reset | at most 0 bits | RTL in Icarus | 0 bits | | | |
| sequencer_period | at most 2.5 ns | routed sequencer | 2.5 ns | | | |
| sequencer_setup | at least 0 ns | routed sequencer, ss_n40C_1v60 and ss_100C_1v60 | +0.039 ns | | | |
| driver_setup_rise (own row) | at most 270 ps | schematic, 17 drivers as in steer_top | 116 ps | 256 ps | 106 ps | 181 ps |
| driver_setup_fall (own row) | at most 25 ps | schematic, 17 drivers as in steer_top | -6 ps | -53 ps | 13 ps | -25 ps |
| driver_hold (own row) | at most 95 ps | schematic, 17 drivers as in steer_top | 30 ps | 83 ps | 19 ps | 55 ps |
| sequencer_hold | at least 0 ns | routed sequencer, ff_n40C_1v95 and ff_100C_1v95 | +0.099 ns | | | |
| sequencer_route | at most 0 | routed sequencer | 0 violations | | | |

The model bench prints the handover charge of each value of the two moving
bits (b_ret, b_leave), against the budget of 15 fC a boundary. In CI run K
they lay within -10.6 to +10.8 fC at every corner and sample, the largest
+10.8 fC for (1,0) at tt, sample 1. In CI run I they reached -14.8 fC at
ss_cold, sample 3; the devices of the start-up circuit come before the load
and the drivers in the netlist, so a sample now draws other mismatch for
those. Of the error terms applied alone, the CAL moves cost the most at
ff_hot (65.7 to 65.9 dB) and the handover at ss_cold (67.4 to 67.9 dB); the
ideal stream gives 70.67 dB with 12 clipped samples, and the thermal noise,
an estimate from .noise, 0.098 to 0.117 uA rms of i_diff in band.

![output spectrum at ff_hot](doc/spectrum.png)

The spectrum of the model's output at the worst corner and sample of CI run M
(ff_hot, sample 2, 64.7 dB SNDR), with the largest in-band spur marked. The
spur lies at 18.7 MHz, the image of the tone about fs/16 that the CAL moves
of every slot make. It is drawn, with the other plots of the datasheet, by
`make plots RUN=build/signoff/steer` from the run's folders, and `make
spectrum SPECTRUM_CORNER=ff_hot SPECTRUM_SAMPLE=3` runs the model bench again
at one corner and draws it alone.

The model's per-code levels differ from the transistors' by 0.0092 to
0.0113 LSB at tt, 0.0054 to 0.0074 LSB at ss_cold and 0.0091 to 0.0106 LSB at
ff_hot, over the limit of 0.01 LSB in two samples at tt and two at ff_hot.
The settling tail of multi-code steps is smaller per code than that of a
one-code step, and three forms of the tail term were tried (design notes,
"The model's tail term against the stream"); the row stands in
`signoff/pending` with its figures. Beside it the dac bench prints
`model_error_no_tail_lsb` (0.0053 to 0.0121 LSB) and `model_error_nominal_lsb`, the
comparison with every cell at the mean current (0.0074 to 0.0127 LSB).

INL at ss_cold used to read 0.036 to 0.038 LSB on the first extraction and
0.018 to 0.020 LSB on the schematic, and 0.0144 to 0.0157 LSB before the
pre-set was mended. Its cause was the tail of each step at
the sample instant, which the bench's stream turns into INL because the
predecessors of its codes are not balanced; a narrower, shorter cascode with
the same W/L took half of B's capacitance away (design notes, "INL at ss_cold
came from the settling tail and the stream"). The on steering switch still
leaves saturation at the top output level at ff_hot (`sat_margin_service_mv`
-25 to -20 mV); its cost is in the design review (RV-4). The impedance at B is
2.6 to 5.4 Mohm in service, short of the 10 Mohm aimed at (RV-1).

![levels and INL](doc/dac_levels.png) ![cell errors](doc/cell_errors.png)

Levels and INL of the worst INL run of CI run M (ss_cold, 0.0140 LSB), and the
extracted array's cell errors before and after calibration of its worst
calibrated run (ff_hot, 0.053 %), drawn by `make plots` (`make dac` draws the same
at tt in build/).

The dac bench prints beside its rows the G step when SAMP closes
(`g_step_mv`), CAL against its calibration level before SAMP closes
(`cal_before_samp_mv`), the dip of VGCAL at the pre-set
(`preset_dip_mv`), the change of G over the last two cycles of the window
(`window_drift_pct`), the handover charge, and the saturation margins in
service and under calibration.

The planted fault sampling_switch_phase (the pmos halves of both sampling
switches on SAMP instead of SAMPB) was written against the schematic alone;
with the array drawn it patches the layout script too and draws and extracts
the array again. It is no longer caught: with the narrower cascode the loop
keeps 65.3 deg at ff_hot with the fault (79.3 deg without), above the row's
60 deg (calloop, extraction, `signoff sim` of the patched copy). It stays, as a
listed miss in `signoff/pending`.

The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which `signoff run` prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on these machines
(`signoff help`), with ngspice 45, Icarus Verilog, Verilator, yosys, OpenROAD
with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout
and the sky130A kit under `$PDK_ROOT`; gdstk draws the array
(`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. On a fresh machine:

```
make dac        # installs the Python packages, draws and extracts the array, runs the dac bench at tt and plots its levels and cell errors in build/
bash .ci/run    # installs what it uses, then make test: unit tests and signoff run, whole
```

`make dac` was run on a fresh clone of commit 3b0a9f7 with an empty HOME: it
ended with exit 0 after 20 minutes (tt without mismatch: cal_error 0.024 %,
INL 0.0057 LSB, model_error_lsb 0.0101 LSB). `.ci/run` is CI run M above. `make test` fails when `signoff run` ends in SIGNOFF FAIL or ERROR.
While the pending list holds rows, the run ends in SIGNOFF OPEN.

## Benches

| Bench | Figures | Circuit | Simulated time | Runs in CI | CPU a run | Budget |
|---|---|---|---|---|---|---|
| dac | raw_error_pct, cal_error_pct, inl_lsb, worst_sample_lsb, model_error_lsb and its parts, handover_charge_fc, sat_margin_service_mv, sat_margin_cal_mv, g_step_mv, cal_before_samp_mv, preset_dip_mv, window_drift_pct | Whole circuit with the sequencer, a margin run of one cell and the bias, then the calibration run of the array alone and the tail run of the model | 1.23 us (491 cycles), 0.9 us, 25 ns | 9 (3 samples at 3 corners) | 19.2 to 21.1 min | 25 min |
| model | sndr_db, sfdr_dbc, ideal_sqnr_db, clipped_samples, handover_00_fc to handover_11_fc, the SNDR of each term alone | Calibration of the array alone, four handovers with the moving cells' drivers, the array while CAL moves at two codes, one cell's tail, a dc sweep, a held cell, .noise, then the model on 2^15 samples | about 1.5 us in all | 9, and 9 more for the fault preset_left_out | 1.6 to 1.9 min | 3 min |
| settle | settle_ns | Whole circuit | 60 ns | 8 (4 corners at -40 C and 85 C) | 0.9 to 1.9 min | 3 min |
| power | power_mw, sequencer_mw | Whole circuit, then the synthesised sequencer on the kit's cells | 211 ns (80 cycles), 135 ns (54 cycles) | 1 | 9.5 min, of which the sequencer 5.9 | 8 min and about 10 for the sequencer |
| droop | droop_pct | Array and bias | 0.76 us | 1 | 39 s | 1 min |
| calloop | phase_margin_deg, crossover_mhz | One cell under calibration, the bias and the array in service on CAL, loop gain and step | ac and 0.3 us | 4 | 17 to 21 s | 1 min |
| startup | bias_error_mv, refreshes, bias_settled_20ns_us | Array, bias and load from supply ramps of 20 ns and 20 us with IBIAS sunk by a kit mirror; then cell 0 calibrating once a refresh and the spare holding CAL between, from a 20 ns ramp and from the operating point with the hold nodes at VSS | 8.0 us, 40 us, 2 x 3.1 us | 4 | 0.8 to 0.9 min | 3 min |
| headroom | headroom_mv and its parts | One cell in service, one under calibration, and the bias | 150 ns | 4 | 1.3 to 1.4 s | |
| driver | setup_rise_ps, setup_fall_ps, hold_ps and those of D and OFF apart, clock-to-output, crossing_v, b_rise_mv, energy_pj, logic_errors | 17 drivers on CLKD through the kit clock buffers and the spine, D and OFF through buf_2, one cell's steering pair and calibration switch into the load | 18.5 ns, then 14 runs of 10.6 to 13.5 ns | 4 | 2.6 to 3.0 min wall (not printed) | 10 min |
| seq_smoke | hold_lead_edges | Sequencer in ngspice | 250 ns | 1 | seconds (not printed) | |
| seq | failures, unknown_outputs, reset_path_gaps | The RTL against its reference model over four refreshes with 60 random resets, the reset test, a Verilator lint | 18075 cycles | 1, and 1 more for the fault sampling_window_late | 2.9 s | 1 min |
| flow | period_ns, setup_slack_ns, hold_slack_ns, violations and each corner's slack | OpenROAD-flow-scripts to the routed block, then OpenSTA at four corners | | 1 | 2.2 min | 6 min |
| array_cap (steer_array.toml) | output_cap_ff, cal_cap_ff | The drawn array alone, every switch and source off | ac at 10 MHz | 3 | seconds | |

CPU times are the `cpu_s` figures of CI run K (CI run M: dac 22.5 to 24.7
min, model 1.8 to 2.3, settle 1.1 to 2.6, startup 0.9 to 1.2, power 11.1 of
which the sequencer 6.3, flow 2.3; 41 minutes of tests in all, over the 40
aimed at once the benches' cost is cut), with 12 workers on the 8
cores, every whole-circuit and array bench on the extracted array. The dac
runs, whose block runs for the model add about 1.5 minutes, took 19.2 to
21.1 minutes against their budget of 25; in CI run J, on the same circuit and
benches, they took 23.3 to 25.5, and in CI run I 34.1 to 36.8, so the
figure moves by a fifth or more between runs of the same bench on this kind
of machine. The power bench runs the synthesised sequencer for 54 cycles,
averaged over 32, and stays within its budget. The nine dac runs start together with the shorter ones on 12 workers
(`make signoff JOBS=12`), so that they share the cores in one wave, and the
faults run after them. CI run K took 36 minutes of tests in all, within the
60 minutes aimed at and over the 40 aimed at once the benches' cost is cut.

`handover`, `blocks` and `calibration` in `signoff/steer.toml` run the model's
block runs on their own while designing (`signoff sim signoff/steer.toml
handover --corner ss_cold --samples 0`). No row reads them, so `signoff run`
skips them. The handover bench run this way starts every hold node at VGREF,
so a cell's raw error enters its charges, which the model bench avoids by
starting from its own calibration run. `power_up`, also read by no row, runs
the whole circuit from a supply ramp of 20 ns with IBIAS sunk by a kit mirror,
THERM at code 8 and RST_N released after 20 cycles, and prints the refreshes
until the output of every slot agrees with that of the fifth refresh
(`bench/power_up.py`).

The whole-circuit benches give ngspice a largest step (TMAX) of 100 ps, the
array benches 1 ns. Each was compared once with the step before (20 ps, and
1 ns for the array benches); with TMAX 20 ps the dac bench at tt without
mismatch read cal_error 0.0642 % against 0.0636 %, INL 0.00536 against 0.00527
LSB and the worst sample 0.0307 against 0.0309 LSB, in 1521 s against 1230 s
of CPU; settle read 1.385 and 1.491 ns against 1.380 and 1.495 ns; power
6.317 against 6.318 mW, with no gain in CPU time (346 s with 20 ps on a quiet
machine, 367 s with 100 ps in CI run C). The power bench then ran 100 cycles;
with 80 it read 6.319 against 6.326 mW on the extraction at tt.

The whole-circuit benches run the sequencer's RTL in Icarus through d_cosim,
clocked through two kit clock buffers that stand for its clock tree (on a
supply of their own), with a clock-to-output of 400 ps and bridge edges of
100 ps, and buffer its outputs with kit standard cells before the drivers and
cells. Under reset SEL is THERM itself, one edge sooner than in service, and
the benches write THERM with that latency up to the edge where the sequencer
takes SEL from its registers. The power bench counts the supply current of the
analog blocks, the drivers and the kit buffers in the whole circuit, and then
adds the sequencer's own (`sequencer_mw`): `bench/sequencer.py` synthesises
`rtl/steer_seq.sv` with yosys onto the kit's tt Liberty in the run's folder
(the flow's dont_use cells left out), writes it as calls of the kit's cell
netlists with a clock tree of a clkbuf_8 trunk and clkbuf_4 leaves, and runs
it in ngspice on the same THERM stream and reset, each output driving the kit
buffer that loads it in steer_top with an estimate of the driver's or the
array's input capacitance. Its supply is averaged over 32 clock periods from
edge 20. Wires inside the sequencer carry no load and the kit's cell netlists
give no junction areas, so the figure is likely low.

The sequencer's own benches need no analog corner. `bench/seq.py` (bench seq)
runs the self-checking testbench `tests/seq/steer_seq_tb.sv`, whose reference
model follows the handover table edge by edge, and the reset test
`tests/seq/steer_seq_reset_tb.sv` in Icarus, and lints the RTL in Verilator.
`bench/flow.py` (bench flow) runs the RTL through OpenROAD-flow-scripts on
sky130hd with `flow/config.mk` and `flow/steer_seq.sdc`, and times the routed
block one Liberty corner at a time with its extracted parasitics
(`flow/timing.tcl`). The SDC takes the delays of the kit cells around the
sequencer in steer_top from `flow/boundary_delays.tcl`, written by
`flow/boundary.tcl` in OpenSTA. `make flow` runs it alone, and `make
seq_picture` draws the routed block.

`bench/driver.spice` runs the drivers as steer_top drives them (D and OFF
through buf_2, CLKD through the clkbuf_4 and clkbuf_8 onto 17 drivers and the
spine) and prints a driver's delays, crossing and energy and the setup and
hold of each edge of D and OFF at the pins. Rows driver_setup_rise,
driver_setup_fall and driver_hold hold those to the figures that
`flow/steer_seq.sdc` times the sequencer's outputs to, so a change to the
driver or its drive that the SDC does not follow fails. `bench/cellop.spice`
(operating points, saturation margins, the impedance at B and the current
shift between calibration and service of one cell) is a design deck. No row
reads it, so `signoff run` skips it; it runs with `signoff sim
signoff/steer.toml cellop --corner tt --schematic`, since it reads device
parameters. `make crossed` runs the
shortest bench of each block at the crossings of the specification's ranges
(`bench/crossed.toml`); its figures are in the design notes.

The measurement code (levels, INL, worst sample, cell errors, settling time,
handover charge, loop margin, the bias lines' settling and operating point)
is in `model/measure.py` and is tested in
`tests/test_measure.py`. The modulator is tested in `tests/test_modulator.py`.
The gm/ID tables that the devices were sized from are `gmid/gmid.csv`,
generated by `gmid/make_tables.py` from `gmid/gmid.spice`.

Design failures met on the way are in `doc/design_notes.rst`, and the reviews
of the plan and of the first circuit, with the test that covers each finding,
are in `doc/design_review.rst`.

