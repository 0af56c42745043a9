#!/usr/bin/env python3
import numpy as np

import blocks
import calibration
import cell_deck
import whole
from whole import CELLS, PERIOD, SETTLED, SLOT, UNIT
from model import cell_model, measure, streams

SETTLE_CYCLES = 12
RAMP_HOLD = 2
# the measured bit is held two cycles at a time and read on the second, so that the
# settling of the step does not enter the cell's current
WINDOW = range(3, 14)
READ = [cycle for cycle in WINDOW if (cycle - WINDOW.start) % 2 == 1]
HANDOVER = (14, 15, 0, 1, 2)
TAIL = 6
LEVELS_SEED = 1
LEVELS_PER_CODE = 8
TMAX = 100e-12
SAMPLE_CLOSE = 3

# the same cell read in the dac run and in the calibration run must agree this well, in % of
# the unit current, or the two decks did not draw the same mismatch
SAME_MISMATCH_PCT = 0.05

SERVICE = ["xs.xmain", "xs.xcasc", "xs.xsp"]
CALIBRATION = ["xc.xmain", "xc.xcasc", "xb.xsk1", "xb.xsk2"]

SAMPS = [f"v(samp{cell})" for cell in range(CELLS)]
PROBES = ["v(outp)", "v(outn)", "v(xtop.clkd)", "v(precal)", "v(xtop.cal)",
          "v(xtop.xbias.vgcal)"] + SAMPS


def gate_probes(env):
    return [f"v(xtop.xarr.{whole.array_net(env, cell, 'g')})" for cell in range(CELLS)]


def plan():
    """Codes by clock edge at the drivers, and where each measurement sits."""
    codes = [0] * SETTLE_CYCLES
    ramp = []
    for code in range(CELLS):
        start = len(codes)
        codes += [code] * RAMP_HOLD
        ramp.append([start + RAMP_HOLD - 1])

    release = len(codes)
    slot0 = release + whole.RELEASE_TO_SLOT0
    codes += [CELLS - 1] * (slot0 - len(codes))

    # each cell is measured in the slot after its first calibration
    toggles = []
    handovers = []
    for slot in range(CELLS + 1):
        first = slot0 + slot * SLOT
        cell = (slot - 1) % CELLS
        bit = 0 if cell == CELLS - 1 else cell
        slot_codes = [bit + 1 if slot else 8] * SLOT
        if slot:
            for cycle in WINDOW:
                slot_codes[cycle] = bit + 1 if (cycle - WINDOW.start) // 2 % 2 else bit
            toggles.append((cell, first, bit, bit + 1))
        codes += slot_codes
        handovers.append([first + cycle if cycle >= 14 else first + SLOT + cycle
                          for cycle in HANDOVER])

    # one code is held across every boundary so that its glitch stands alone
    for edges in handovers:
        for edge in edges:
            if edge < len(codes):
                codes[edge] = codes[edges[0]]
    handovers = handovers[:-1]

    uniform_start = len(codes)
    uniform = [int(code) for code in streams.levels_stream(LEVELS_SEED, LEVELS_PER_CODE)]
    codes += uniform + [0] * TAIL
    return {
        "codes": codes,
        "ramp": ramp,
        "release": release,
        "slot0": slot0,
        "toggles": toggles,
        "handovers": handovers,
        "uniform": (uniform_start, len(uniform)),
    }


def figures(wave, steps, vdd, gates):
    time, columns = measure.read_wrdata(wave, PROBES + gates)
    named = dict(zip(PROBES + gates, columns))
    outp, outn, clock = named["v(outp)"], named["v(outn)"], named["v(xtop.clkd)"]
    diff = outp - outn
    count = len(steps["codes"]) - 1
    edges = measure.crossings(time, clock, vdd / 2)
    if len(edges) < count:
        raise SystemExit(f"found {len(edges)} driver clock edges, the stream needs {count}")

    # the sequencer must be where the stream expects it
    sampling = measure.crossings(time, named["v(samp0)"], vdd / 2)
    expected = edges[steps["slot0"] + SAMPLE_CLOSE]
    if not len(sampling) or abs(sampling[0] - expected) > 1e-9:
        raise SystemExit(f"cell 0 does not start sampling at {expected:.4e} s")

    settled = measure.sample(time, diff, edges[:count] + SETTLED)
    codes = np.array(steps["codes"][:count])

    ramp = [settled[edges_of].mean() for edges_of in steps["ramp"]]
    raw = np.diff(ramp)[:CELLS - 1]

    calibrated = np.zeros(CELLS)
    for cell, first, low, high in steps["toggles"]:
        window = np.array([first + cycle for cycle in READ])
        values, held = settled[window], codes[window]
        calibrated[cell] = values[held == high].mean() - values[held == low].mean()

    start, length = steps["uniform"]
    stream_codes = codes[start:start + length]
    stream = settled[start:start + length]
    levels = measure.levels(stream_codes, stream)
    lsb = measure.lsb(levels)

    resistance = lsb / (2 * UNIT)
    charges = []
    for held in steps["handovers"]:
        charges.append(measure.handover_charge(
            time, diff, edges[held[0]], edges[held[-1]] + SETTLED,
            settled[held].mean(), resistance))

    np.savetxt(wave.with_name("levels.txt"), levels, header="level of codes 0 to 16, V")
    raw_errors = np.append(measure.cell_errors(raw), np.nan)
    np.savetxt(wave.with_name("cell_errors.txt"),
               np.column_stack([raw_errors, measure.cell_errors(calibrated)]),
               header="cell errors of cells 0 to 16 before and after calibration, %; "
                      "the spare has no raw figure")
    windows = calibration_windows(time, named, vdd, gates)
    transistors = {"ramp": np.array(ramp), "uniform": levels, "raw": raw}
    return windows, transistors, {
        "raw_error_pct": measure.worst_cell_error(raw),
        "cal_error_pct": measure.worst_cell_error(calibrated),
        "inl_lsb": measure.inl(levels),
        "worst_sample_lsb": measure.worst_sample(stream_codes, stream, levels),
        "handover_charge_fc": np.max(np.abs(charges)) * 1e15,
        "lsb_mv": lsb * 1e3,
        "output_max_v": max(outp.max(), outn.max()),
    }


def agreement(env, steps, transistors):
    """Model against transistors on the dac run's own two streams, with the model's cell
    currents from a calibration run of the array alone that draws the same mismatch."""
    raw, calibrated, load, _ = calibration.run(env)
    levels, fractions = blocks.tail(env)
    spare_raw = np.nanmean(raw)
    raw = np.where(np.isnan(raw), spare_raw, raw)

    dac_errors = measure.cell_errors(transistors["raw"])
    block_errors = measure.cell_errors(raw[:CELLS - 1])
    cell = int(np.argmax(np.abs(dac_errors)))
    figures = {"raw_cell": cell, "raw_cell_dac_pct": dac_errors[cell],
               "raw_cell_block_pct": block_errors[cell]}
    if abs(dac_errors[cell] - block_errors[cell]) > SAME_MISMATCH_PCT:
        raise SystemExit(f"cell {cell} reads {dac_errors[cell]:.4f} % in the dac run and "
                         f"{block_errors[cell]:.4f} % in the calibration run: the two decks "
                         "do not draw the same mismatch")

    codes = np.array(steps["codes"])
    ramp_end = steps["ramp"][-1][0] + 1
    ramp_at = [index for (index,) in steps["ramp"]]
    start, length = steps["uniform"]
    # the stream's first sample needs its predecessor for the tail
    stream = codes[start - 1:start + length]
    stream_cycle = start - 1 - steps["slot0"]

    def compare(parameters_of, terms):
        ramp = cell_model.outputs(codes[:ramp_end], parameters_of(raw), terms=terms,
                                  fixed_slot=CELLS - 1)[ramp_at]
        values = cell_model.outputs(stream, parameters_of(calibrated), stream_cycle, terms)[1:]
        uniform = np.bincount(stream[1:], weights=values, minlength=CELLS) \
            / np.bincount(stream[1:], minlength=CELLS)
        return (cell_model.disagreement(ramp, transistors["ramp"]),
                cell_model.disagreement(uniform, transistors["uniform"]))

    def measured(currents):
        return cell_model.Parameters(UNIT, load, currents, tail=(levels, fractions))

    def nominal(currents):
        return measured(np.full(CELLS, np.mean(currents)))

    terms = ("static", "tail")
    before, after = compare(measured, terms)
    figures["model_error_ramp_lsb"] = before
    figures["model_error_stream_lsb"] = after
    figures["model_error_lsb"] = max(before, after)
    figures["model_error_nominal_lsb"] = max(compare(nominal, terms))
    figures["model_error_no_tail_lsb"] = max(compare(measured, ("static",)))
    return figures


def calibration_windows(time, named, vdd, gates):
    """G step at the close of SAMP, CAL before it, the pre-set disturbance and the
    change of G over the last two cycles, for every calibration window after reset."""
    precal = measure.crossings(time, named["v(precal)"], vdd / 2)
    cal, vgcal = named["v(xtop.cal)"], named["v(xtop.xbias.vgcal)"]
    windows = []
    for cell in range(CELLS):
        gate = named[gates[cell]]
        closes = measure.crossings(time, named[SAMPS[cell]], vdd / 2)
        opens = measure.crossings(time, named[SAMPS[cell]], vdd / 2, rising=False)
        for close in closes[closes > time[0] + 10e-9]:
            later = opens[opens > close]
            before = precal[(precal < close) & (precal > close - 2 * PERIOD)]
            if not later.size or not before.size:
                raise SystemExit(f"cell {cell}: window at {close:.4e} s has no pre-set "
                                 "before it or no hold after it")
            open_time = later[0]
            # same phase of two clock cycles, ahead of the edge that opens SAMP
            tail = measure.sample(time, gate, open_time - np.array([3.1, 1.1]) * PERIOD)
            quiet = measure.sample(time, vgcal, [before[0] - 0.1e-9])[0]
            inside = (time > before[0]) & (time < close)
            windows.append({
                "cell": cell,
                "g_step_v": measure.step_across(time, gate, close, 0.1e-9, 1.0e-9),
                "cal_before_v": measure.sample(time, cal, [close - 0.1e-9])[0]
                - measure.sample(time, cal, [open_time - 0.1e-9])[0],
                "preset_dip_v": np.max(np.abs(vgcal[inside] - quiet)),
                "drift_v": abs(tail[1] - tail[0]),
            })
    if len(windows) < CELLS:
        raise SystemExit(f"found {len(windows)} calibration windows, expected at least {CELLS}")
    return windows


def main():
    env = whole.Environment()
    steps = plan()
    gates = gate_probes(env)
    wave = whole.whole_circuit(env, steps["codes"], steps["release"], PROBES + gates, "dac", TMAX)
    windows, transistors, results = figures(wave, steps, env.vdd, gates)
    results |= agreement(env, steps, transistors)
    found, gm = cell_deck.margins(env, results.pop("output_max_v"), whole.bias_point(env))
    results["sat_margin_service_mv"] = min(found[device] for device in SERVICE) * 1e3
    results["sat_margin_cal_mv"] = min(found[device] for device in CALIBRATION) * 1e3
    results["g_step_mv"] = max(abs(window["g_step_v"]) for window in windows) * 1e3
    results["cal_before_samp_mv"] = max(abs(window["cal_before_v"]) for window in windows) * 1e3
    results["preset_dip_mv"] = max(window["preset_dip_v"] for window in windows) * 1e3
    results["window_drift_pct"] = 100 * gm * max(window["drift_v"] for window in windows) / UNIT
    with open(env.folder / "windows.txt", "w") as out:
        out.write("cell g_step_mV cal_before_mV preset_dip_mV drift_uV\n")
        for window in windows:
            out.write(f"{window['cell']} {window['g_step_v'] * 1e3:.3f} "
                      f"{window['cal_before_v'] * 1e3:.3f} {window['preset_dip_v'] * 1e3:.3f} "
                      f"{window['drift_v'] * 1e6:.2f}\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
