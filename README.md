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
 IBIAS 25 uA --> steer_bias --VBC VGREF (VBP is the IBIAS line)-------------+
                    +-- CAL: reference sink, PRESET to the service level ---+
 THERM[15:0] --> steer_seq --SEL OFF--> buffers --> steer_driver x17 --DP DN--> steer_array --OUTP OUTN--> steer_load
 CLK --> clock buffers --CLKD---------------------------^     CALEN SAMP PRESET --^            (2 x 200 ohm, 1 pF bench)
 RST_N --> steer_seq
```

| Block | File | Contents |
|---|---|---|
| steer_bias | spice/steer_bias.spice | Cascoded mirror from IBIAS, reference sink on CAL, VGREF replica of a cell under calibration, replica of an on switch and the PRESET switch |
| steer_cell | spice/steer_cell.spice | Main source, trim, cascode, steering pair, calibration and guarded sampling switches, 0.58 pF hold capacitor |
| steer_array | spice/steer_array.spice | 17 cells and the estimated wire loads |
| steer_driver | spice/steer_driver.spice | Clocked latch, low-crossing outputs, OFF turns both switches off |
| steer_load | spice/steer_load.spice | res_high_po, 200 ohm a side |
| steer_top | spice/steer_top.spice | Hierarchy, kit clock and signal buffers, estimated wire loads |
| steer_seq | rtl/steer_seq.sv | Slot counter, one-hot pointer, remapping through the spare, switch phases |
| modulator | model/modulator.py | Third-order error-feedback modulator, 17 levels, OSR 8 |

## Results

| Row | Limit | Value (worst) | Corner | From | Run |
|---|---|---|---|---|---|
| cal_error | at most 0.2 % | 0.10 % / 0.42 % / 0.16 % | tt / ss_cold / ff_hot, 3 mismatch samples each | schematic | CI run A, ss_cold run B |
| raw_error (printed, stretch) | none | 2.23 % / 2.76 % / 1.93 % | tt / ss_cold / ff_hot | schematic | CI run A, ss_cold run B |
| droop | at most 0.1 % | 0.0029 % | ff_hot | schematic | CI run A |
| settle | at most 2.0 ns | 1.40 / 1.68 / 1.14 ns | tt / ss_cold / ff_hot, worst of -40 C and 85 C | schematic | CI run A |
| inl | at most 0.02 LSB | 0.013 / 0.023 / 0.012 LSB | tt / ss_cold / ff_hot | schematic | CI run A, ss_cold run B |
| function_tt | at most 0.5 LSB | 0.025 LSB | tt, 3 samples | schematic | CI run A |
| function | at most 0.5 LSB | 0.025 / 0.089 / 0.016 LSB | tt / ss_cold / ff_hot | schematic | CI run A, ss_cold run B |
| power | at most 10 mW | 5.11 mW (sequencer not counted) | tt | schematic | CI run A |
| cal_loop_stability | at least 60 deg | 72.4 / 76.4 / 76.4 deg | tt / ss_cold / ff_hot | schematic, from the step response | CI run A |
| cal_startup | at most 4 refreshes | 2 / 2 / 2 | tt / ss_cold / ff_hot, from both rails | schematic | CI run A |
| cal_headroom (own row) | at least 0 mV | 211 / 84 / 36 mV | tt / ss_cold / ff_hot | schematic | CI run A, ss_cold run B |
| hold_before_preset (own row) | at least 1 edge | 1 edge | tt | sequencer RTL in ngspice | `signoff sim` of seq_smoke |
| sndr, sfdr, sndr_stretch | at least 50 dB, 56 dBc, 54 dB | not built | | model | |
| model_agreement | at most 0.01 LSB | not built | | model | |
| sequencer rows | see the locked file | not built | | | |

Figures the dac bench prints beside its rows (CI run A): worst handover charge
9.9 / 15.7 / 15.3 fC (budget 30 fC), smallest saturation margin under
calibration 84 / 36 mV at ss_cold / ff_hot and 211 mV at tt, and in service
105 mV at tt, 159 mV at ss_cold and -26 mV at ff_hot, where the on steering
switch leaves saturation at the highest output level.

CI run A is `bash .ci/run` on a clean clone of commit 44cb02d, on this
machine's 8 cores, whose `signoff run` ended in SIGNOFF FAIL: one of the three
ss_cold samples of the dac bench failed its check that cell 0 starts sampling
on the expected edge, because THERM and RST_N changed 1.0 ns after the source
edge, too close to the sequencer's clock at ss_cold. They now change at 2.0 ns.
Run B is `signoff sim signoff/steer.toml dac --corner ss_cold --samples 3` on
commit 6edd1b2, which has that change. All three ss_cold samples found cell 0
sampling on the expected edge, and gave cal_error 0.22 to 0.42 %, inl 0.022
to 0.023 LSB, worst sample 0.080 to 0.089 LSB and cal_headroom 84 to 131 mV.
The whole of CI has not been run again on that commit. The rows cal_error
and inl, missed at ss_cold, stand in `signoff/pending` with these figures.

Every figure above is from a schematic run (transistors with estimated wire
loads). Nothing is drawn or extracted yet.
The rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which `signoff run` prints.

## Set-up and use

The project needs `signoff`, the sign-off command installed on these machines
(`signoff help`), with ngspice 45, Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. On a fresh machine:

```
make dac        # installs the Python packages, runs the dac bench at tt, writes its levels and build/dac_levels.png
bash .ci/run    # installs what it uses, then make test: unit tests and signoff run, whole
```

`make test` fails when `signoff run` ends in SIGNOFF FAIL or ERROR. While the
pending list holds rows, the run ends in SIGNOFF OPEN.

## Benches

| Bench | Figures | Circuit | Simulated time | Runs in CI | CPU a run |
|---|---|---|---|---|---|
| dac | raw_error_pct, cal_error_pct, inl_lsb, worst_sample_lsb, handover_charge_fc, sat_margin_service_mv, sat_margin_cal_mv | Whole circuit with the sequencer, then a margin run of one cell and the bias | 1.23 us (491 cycles) | 9 (3 samples at 3 corners) | 37 to 41 min |
| settle | settle_ns | Whole circuit | 60 ns | 6 (3 corners at -40 C and 85 C) | 2.5 to 3.6 min |
| power | power_mw | Whole circuit | 260 ns | 1 | 7.7 min |
| droop | droop_pct | Array and bias | 0.76 us | 1 | 26 s |
| calloop | phase_margin_deg | One cell under calibration and the bias | 0.3 us | 3 | 3 s |
| startup | refreshes | Array and bias, from each rail | 2 x 4.1 us | 3 | 2.6 to 2.9 min |
| seq_smoke | hold_lead_edges | Sequencer in ngspice | 250 ns | 1 | 2 s |

CPU times are the `cpu_s` figures of CI run A (seq_smoke from a `signoff sim`
run). The whole of CI run A took about 80 minutes of wall time on 8 cores, most of it
two waves of dac runs, which is well over the aim of about 40 minutes. The
dac bench's time goes into device evaluation at about 50 time points a
nanosecond on some 1300 transistors.

The whole-circuit benches run the sequencer's RTL in Icarus through d_cosim,
with bridge edges of 100 ps and a clock-to-output of 250 ps, and buffer its
outputs with kit standard cells before the drivers and cells. The power bench
counts the supply current of the analog blocks, the drivers and the kit
buffers. The sequencer's own power is not yet counted, because it still runs
as RTL and not as a synthesised netlist.

`bench/driver.spice` (the driver's delays, crossing, setup and hold) and
`bench/cellop.spice` (operating points and saturation margins of one cell in
service and one under calibration) are design decks. No row reads them, so
`signoff run` skips them. They run with `signoff sim signoff/steer.toml
driver --corner tt`, and cellop needs `--schematic` because it reads device
parameters.

The measurement code (levels, INL, worst sample, cell errors, settling time,
handover charge) is in `model/measure.py` and is tested in
`tests/test_measure.py`. The modulator is tested in `tests/test_modulator.py`.
The gm/ID tables that the devices were sized from are `gmid/gmid.csv`,
generated by `gmid/make_tables.py` from `gmid/gmid.spice`.

Design failures met on the way are in `doc/design_notes.rst`, and the review
of the plan with the test that covers each finding is in
`doc/design_review.rst`.
