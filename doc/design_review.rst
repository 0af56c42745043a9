Design review
=============

The plan was read against the specification before any circuit existed, and
concrete cases were worked through it at the worst corner. A second reading of
the plan added three cases, a review of the first circuit, measured on its
schematic, added eight more, and a review of the drawn array and of the plan
for the model, the sequencer and CI added nine. The findings below are kept with the run or test
that covers each one. Where the cover is a bench that is not built yet, the
finding stands on the pending list in ``signoff/pending`` and says so here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pfet_01v8 trim has a threshold near 1.17 V at ss_cold. Diode-connected
       through its cascode it puts B and CAL near 0.05 V at 1.62 V, below the
       sink's compliance, and the service stack was up to 0.4 V short.
     - high
     - The trim, its VGREF replica and the steering and calibration switches
       are pfet_01v8_lvt. The cascode became pfet_01v8_lvt too (see the design
       notes). B in service is the switch's Vsg with body effect.
     - dac bench at ss_cold and ff_hot, which prints the smallest saturation
       margin of the cell devices in service (``sat_margin_service_mv``) and
       in calibration (``sat_margin_cal_mv``); cal_error and function rows
   * - DR-2
     - 2 pF with 60 uS gave a 33 ns loop time constant against the window, and
       start-up from VDD needed 6 to 15 refreshes. The droop budget was off by
       a factor of 1000.
     - high
     - Hold capacitor 0.58 pF and a trim of 110 to 140 uS, so the loop time
       constant is about 5 ns. Leakage budget of about 1 nA.
     - cal_error read after the first calibration (dac bench), cal_startup
       from both rails (startup bench), cal_loop_stability (calloop bench)
   * - DR-3
     - At the make, CAL at the calibration level joined the drain of the next
       cell at the service level, and about 60 fC went into an output every
       40 ns with a data-dependent sign.
     - high
     - PRESET moves CAL to a replica of the service level of B on edge 14,
       one edge before the make. The replica now carries two calibrated unit
       currents, and dummies on CAL take back the PRESET switch's charge
       (design notes).
     - model bench, which prints the handover charge of each of the four
       values of the two moving bits (``handover_00_fc`` to
       ``handover_11_fc``); rows sndr and sfdr; the planted fault
       preset_left_out, which ties the PRESET switch off and fails sndr
   * - DR-4
     - Feeding back only the rounding error left clipped samples unshaped, and
       the ideal modulator gave 49 to 62 dB at -3 dBFS.
     - high
     - The whole error of the limited output is fed back, clamped at 4 LSB.
       The tone sits on bin 513 of 2^15.
     - ``tests/test_modulator.py``: ideal SQNR at least 66 dB at -3 dBFS on
       bin 513 (70.7 dB), recovery from +1 dBFS
   * - DR-5
     - Reset left CAL with no cell and release entered slot 0 with no make. An
       asynchronous reset mid-slot left a cell with no current path.
     - high
     - Reset holds slot 16 with the spare on CAL. Release enters slot 0 through
       the ordinary handover. A cell keeps CALEN one edge after its OFF
       register drops, and SAMP closes only while the driver is off.
     - dac bench, which holds reset through the raw measurement, releases it
       and checks that cell 0 starts sampling on the expected edge; the
       sequencer's own bench that checks every cycle is not built yet
   * - DR-6
     - CALEN and SAMP registered on the falling edge had 1.25 ns and missed
       setup by 0.51 ns at the slow corner.
     - high
     - Every control changes on a rising edge.
     - sequencer_setup in the flow bench, not built yet
   * - DR-7
     - A -3 dBFS stream of one refresh held codes 0 and 16 about twice, and a
       code was missing in up to 30 % of records.
     - medium
     - INL and the worst sample come from a seeded uniform stream. The dac
       bench takes exactly 8 samples of every code, the least the measurement
       accepts, and a stream with fewer than 8 of any code fails.
     - ``tests/test_measure.py``: a truncated record and a missing code fail
   * - DR-8
     - The bench table summed to about 300 to 380 CPU minutes.
     - medium
     - The function rows share the dac bench's runs, block runs are short.
     - CPU time of every bench and the wall time of CI in the README
   * - DR-9
     - The start-up bench covered too few windows, and a measure that finds no
       event kept its old value.
     - medium
     - The start-up bench runs five refreshes from each rail, enough to tell
       a start within four refreshes from a slower one, with cell 0
       calibrating once a refresh and the spare holding CAL in between.
       Every command bench exits non-zero when a measure finds no event.
     - cal_startup (startup bench)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - SAMP opened and PRESET moved CAL on the same edge, so PRESET could act
       first through the cell's local inverters and take charge from G.
     - high
     - SAMP of cell P opens at cycle 13 and PRESET follows at cycle 14. The
       window now runs from cycle 3 to cycle 13 (25 ns).
     - row hold_before_preset of ``signoff/steer.toml``, from the sequencer
       in ngspice (seq_smoke bench, ``hold_lead_edges``); the sequencer's own
       bench that checks the order every slot is not built yet and is pending
   * - SR-2
     - A PMOS calibration switch has a Vsg near its threshold at ss_cold, where
       B in calibration is about 0.66 V, and cannot carry 125 uA.
     - high
     - The calibration switch is a transmission gate with an nfet_01v8_lvt
       beside the pfet_01v8_lvt. The sampling switch and its clamp are
       transmission gates for the same reason, because G ranges from 0.66 V at
       ss_cold to 1.34 V at ff_hot.
     - row cal_headroom of ``signoff/steer.toml``: the dac bench's
       ``sat_margin_cal_mv`` includes the reference sink, which leaves
       saturation if the switch drops too much, at every corner
   * - SR-3
     - The model agreement row fed the model the cell currents of the same
       transistor run, so it agrees almost by construction and never checks
       the parameters behind SNDR.
     - high
     - The model takes its cell currents before and after calibration from its
       own block runs, with the same mismatch applied in both netlists.
     - the dac bench runs a calibration of the array alone whose deck draws
       the same mismatch as the whole circuit, prints one cell's raw error
       from both runs and fails when they differ by more than 0.05 % of the
       unit current

Review of the first circuit
---------------------------

The landed schematic was read and its short benches rerun at the three
corners. Each case below was measured there, and the repair was measured on
the schematic again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The trim sat in triode at every corner (-36 to -74 mV of margin), the
       impedance at B was about 0.6 Mohm, and B moved by -0.16 to -0.59 V
       between calibration and service.
     - high
     - Trim w=24 l=2, main source w=240 l=2, cascode w=240 l=1 (first
       w=480 l=2, the same W/L), and a VBC diode that sets VDD - S above the
       trim's vdsat. The trim keeps at least 74 mV and the cascode 56 mV at
       tt, ss_cold, ff_hot and ss_hot. The impedance at B is 2.6 to 5.4 Mohm
       in service and 1.2 to 4.5 Mohm under calibration (cellop, schematic),
       short of the 10 Mohm aimed at: a wider or longer cascode puts more
       capacitance on B, which slowed the output's settling and cost INL at
       ss_cold (design notes). The current shift between calibration and
       service, hold step included, is 0.02 to 0.26 % of the unit current and
       common to every cell.
     - row saturation_headroom (headroom bench, at least 50 mV at tt,
       ss_cold, ff_hot and ss_hot); the cellop deck prints the impedance at B
       and the shift at each corner; the crossed corners in the design notes
   * - RV-2
     - The 11-cycle window did not settle, and closing SAMP stepped G by 23
       to 180 mV.
     - high
     - PRECAL moves CAL to VGCAL, a replica of four cells under calibration
       that ends in a copy of the calibration switch, on cycle 2, an edge of
       its own after the break. SAMP closes on cycle 3, so the window is 10
       cycles. PRESET acts on cycle 14 alone.
     - the dac bench prints the G step when SAMP closes (``g_step_mv``), CAL
       against its calibration level (``cal_before_samp_mv``), the dip of
       VGCAL (``preset_dip_mv``) and the change of G over the last two cycles
       of the window (``window_drift_pct``); rows cal_error and inl
   * - RV-3
     - The phase margin came from the step's overshoot through a two-pole
       formula, which read its floor of 76.35 deg.
     - medium
     - The loop is broken at the trim's gate in a copy of the cell, and
       Middlebrook's double injection gives the loop gain in two ac runs. The
       step stays as a cross-check.
     - row cal_loop_stability (calloop bench, phase margin and crossover at
       tt, ss_cold, ff_hot and ss_hot); the planted fault
       sampling_switch_phase, which the row catches; unit tests of the
       method on an ideal two-pole loop in ngspice
   * - RV-4
     - The on steering switch leaves saturation at the top output level at
       ff_hot (-102 mV), whatever its width.
     - medium
     - Not repaired in the circuit. The cellop deck gives the cost: an on
       cell's current at the top output level is 14 nA below that at 0 V at
       ff_hot, so the top level moves by 16 cells times 14 nA, 0.0018 LSB.
       The margin stays printed (``sat_margin_service_mv``). The model's
       compliance term, from a dc sweep of one cell to 0.6 V at its output,
       gives the cost in SNDR (``sndr_compliance_db``).
     - rows inl and function at ff_hot (dac bench); rows sndr and sfdr
       (model bench)
   * - RV-5
     - CI took 80 of its 120 minutes, the nine dac runs went in two waves,
       and ``tran 20p`` fixed the largest step at 20 ps.
     - high
     - The whole-circuit benches give a TMAX of 100 ps and the array benches
       1 ns, each compared once with the step as it was. ``signoff run`` has
       12 workers, so the nine dac runs share the cores in one wave. Each
       bench's CPU time is kept against its budget in the README. One dac run
       on the extracted array, which every bench now runs, took 31 to 35
       minutes of CPU (six runs on the 8 cores, ``signoff sim``) against its
       budget of 25; the settle bench took 105 to 151 s, within its 3
       minutes. The dac bench stays over its budget.
     - the README's bench table, with the wall time and the CPU time of
       every bench in CI run I
   * - RV-6
     - The table above said the stream holds 16 samples of every code.
     - low
     - Mended: the dac bench takes exactly 8.
     - none needed
   * - RV-7
     - The load was 0.4 square of res_high_po, so its heads carried 73 of
       its 200 ohm.
     - low
     - Four segments of 2.25 squares in parallel a side, 87 uA per um of
       width at full scale, the heads 9 % of the resistance.
     - every whole-circuit bench; the settle bench at res high and low
   * - RV-8
     - One bench imported another for its array deck, and calloop wrote a
       fixed deck from a script.
     - low
     - The array harness is ``bench/array_deck.py`` beside
       ``bench/whole.py``, and the margin deck ``bench/cell_deck.py``. The
       calloop deck now depends on the netlist (it copies the cell with its
       loop broken), so it stays a command bench.
     - unit tests of the loop break; the droop, startup, dac and headroom
       benches

Review of the drawn array and of the remaining plan
---------------------------------------------------

The drawn array and its benches were read, the dac bench was rerun at ss_cold
with three mismatch samples, ``make dac`` was tried on a fresh clone with an
empty HOME, and cellop and calloop were run at skewed corners outside the three
locked ones. The plan for the model, the sequencer's bench and flow, the faults
and the CPU budget was checked with the project's modulator and in-band code,
Icarus, yosys and OpenSTA.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR-1
     - The sequencer as written missed the 2.5 ns clock: the counter's
       async-set flop, the boundary decode, the 17 muxes of the mapping and
       the OR into SEL gave -1.63 ns of setup slack at ss_n40C_1v60 and
       -0.88 ns at ss_100C_1v60 (synthesised, ideal clock, 5 % derate).
     - high
     - The mapping becomes a register loaded one edge ahead, the counter and
       the pointer take the synchronised reset synchronously, and the flow is
       timed at both temperature ends.
     - rows sequencer_period, sequencer_setup, sequencer_hold and
       sequencer_route (flow bench: the routed sequencer timed alone at
       ss_n40C_1v60 and ss_100C_1v60 for setup and ff_n40C_1v95 and
       ff_100C_1v95 for hold) in CI run I; the sequencer's clock is also
       taken from CLK instead of CLKD (design notes, "The sequencer missed
       2.5 ns at the slow corners")
   * - AR-2
     - No model term remembered the previous code, while the dac bench's
       stream leaves 0.012 to 0.013 LSB of the step's tail in its levels at
       ss_cold, so the model could not agree within 0.01 LSB there.
     - high
     - The model subtracts the part of the previous step still missing at
       the sample instant, from a run of one cell stepping through its
       driver into the load at three output levels.
     - row model_agreement (dac bench, ``model_error_lsb``), which the model
       does not meet yet and which stands in ``signoff/pending`` with three
       recorded forms of the tail (design notes); the dac bench also prints
       the same comparison without the tail term
       (``model_error_no_tail_lsb``) and with nominal currents
       (``model_error_nominal_lsb``)
   * - AR-3
     - Two bits move at every slot boundary with signs that follow the data.
       On the ideal -3 dBFS stream 15 fC a boundary gives 59.6 dB SNDR,
       30 fC 53.9 dB and 60 fC 47.9 dB while SFDR stays at 56.1 dBc or more,
       and the dac bench measured only boundaries with both moving bits
       equal.
     - high
     - The handover budget is 15 fC for each of the four values of the two
       moving bits. The model takes each value from its own run, and the
       planted pre-set fault is aimed at sndr.
     - rows sndr and sfdr (model bench, which prints ``handover_00_fc`` to
       ``handover_11_fc``); the fault preset_left_out, which fails sndr
   * - AR-4
     - The sequencer bench's rules as first written failed the RTL as
       designed, and the output registers had no reset, so every output was
       unknown until the second clock edge.
     - medium
     - Rules edge by edge from the handover table, outputs reset
       asynchronously to slot 16, and a reset case before any clock edge.
     - rows sequencer_bench and sequencer_reset (seq bench: the
       self-checking bench with its reference model, and the Icarus reset
       test) in CI run I; the planted fault sampling_window_late fails
       sequencer_bench. The gap that an assertion while the clock runs
       leaves (``seq.reset_path_gaps``) stands in ``signoff/pending``
       (design notes, "Outputs reset at once, drivers on the next edge")
   * - AR-5
     - Each cell's B has about 3.0 fF of extracted wiring to CAL, and the
       pre-sets move CAL by 0.3 to 0.55 V at edges 2 and 14, so every cell in
       service passes charge to its output in proportion to 2k - 16 at code
       k, which images the tone about fs/16.
     - medium
     - A model term from a run of the array steering at two codes while
       PRECAL and PRESET move CAL.
     - model bench (``sndr_coupling_db``, the SNDR with this term alone); rows
       sndr and sfdr
   * - AR-6
     - CI took 50 to 53 minutes on 8 cores before the model, the sequencer's
       bench and flow were added, and a dac run took 31 to 39 CPU minutes
       against its 25.
     - medium
     - Budgets restated from measurement, and the wall time and each bench's
       CPU time recorded in the README.
     - the README's bench table, with the wall time and the CPU time of
       every bench in CI run I
   * - AR-7
     - At a skewed corner outside the locked three, the on switch is 195 mV
       out of saturation at the top output level, so one small-signal
       output resistance cannot stand for the cell.
     - low
     - The model reads each cell's current against its output's voltage from
       a dc sweep over the whole range, the on switch's triode region
       included.
     - model bench (``sndr_compliance_db``); rows sndr and sfdr
   * - AR-8
     - ``make dac`` failed on a fresh clone with an empty HOME, because the
       dac bench lists the drawn array and the target did not build its
       extraction.
     - high
     - ``make dac`` builds the extraction first.
     - ``make dac`` on a fresh clone with an empty HOME, as the README says
   * - AR-9
     - At a skewed process corner inside the specification's ranges (1.62 V,
       85 C, passives low) the cascode under calibration is 1 mV out of
       saturation.
     - medium
     - The crossed-corner run covers the skewed process corners at both
       ends of supply and temperature.
     - ``make crossed`` (sf and fs at 1.62 V and 1.98 V, -40 C and 85 C),
       its table in the design notes; the cascode under calibration stays
       1.3 to 5.3 mV out of saturation at fs and 85 C, which no bias setting
       mends without taking the trim's margin, and which the datasheet
       states in its operating conditions

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LF-1
     - From a supply ramp with no initial condition the bias stayed without
       current, because VBC at VDD shut every cascode feeding its own
       pull-down.
     - high
     - A start-up pulls VBC and IBIAS down while VBN is low.
     - rows bias_startup and cal_startup (startup bench)
   * - LF-2
     - In steer_top's drive the drivers needed 950 ps of setup at ss_cold,
       not the 358 ps the SDC assumed.
     - high
     - Clocked master keepers, SEL and OFF through buf_2, SDC from the
       driver bench.
     - rows driver_setup_rise, driver_setup_fall, driver_hold, sequencer_setup
