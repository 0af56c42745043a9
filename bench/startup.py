#!/usr/bin/env python3
import numpy as np

import array_deck
import whole
from array_deck import BREAK, CELLS, MAKE, REFRESH, SAMPLE_CLOSE, SAMPLE_OPEN, SLOT, at
from whole import UNIT, ngspice
from model import measure

FIRST_SLOT = 47.5e-9
# five refreshes tell a start within four, the row's limit, from one that is slower
REFRESHES = 5
MIDDLE = 300e-9
TAIL = 10e-9
TOLERANCE = 0.002 * UNIT
TMAX = 1e-9
DEAD = 0.05

# supply ramps from 0 V, each with the time the bias run goes on after it
RAMPS = ((20e-9, 8e-6), (20e-6, 20e-6))
POWER_UP = RAMPS[0][0]
BIAS_LINES = {"vbc": "v(vbc)", "vgref": "v(vgref)", "vbn": "v(xb.vbn)",
              "vbnc": "v(xb.vbnc)", "vserv": "v(xb.vserv)", "vgcal": "v(xb.vgcal)"}
BIAS_TMAX = 20e-9
SETTLED = 10e-3
WORKING_VBN = 0.3
SPARE = CELLS - 1


def run(env, rail, level, ramp=None):
    """Cell 0's current after each refresh. With `ramp` the supply rises from 0 V and the hold
    capacitors start uncharged, so every hold node follows the supply."""
    times = FIRST_SLOT + np.arange(REFRESHES) * REFRESH + MIDDLE
    stop = times[-1] + TAIL

    name = f"startup_{rail}" + ("_power_up" if ramp else "")
    time, (current,) = array_deck.simulate(
        env, name, f"start-up of the calibration from {rail}", one_cell(),
        [level] * CELLS, ["i(vsense)"], stop, TMAX, ramp)
    return measure.sample(time, current, times)


def bias_power_up(env, ramp, after):
    """Bias lines at the operating point and at the end of a run from a supply ramp.

    The controls hold the reset state: cells 0 to 15 steer code 8, and the spare is on CAL
    with its sampling switch closed.
    """
    schedule = array_deck.Schedule(outp=range(CELLS // 2))
    schedule.initial.update(array_deck.calibrating(SPARE))
    name = f"bias_ramp_{ramp * 1e9:.0f}ns"
    probes = list(BIAS_LINES.values())
    vectors = probes + ["i(vdd)"]
    text = ngspice(env, array_deck.deck(
        env, f"bias from a supply ramp of {ramp:.0e} s", schedule, [0.0] * CELLS,
        vectors, ramp + after, BIAS_TMAX, name, ramp, vectors), name)

    operating = measure.printed_values(text, vectors)
    if operating["v(xb.vbn)"] < WORKING_VBN:
        raise SystemExit(f"{name}: the operating point has no current in the bias")

    time, values = measure.read_wrdata(env.folder / f"{name}.wave", vectors)
    final = dict(zip(vectors, (wave[-1] for wave in values)))
    settled = measure.settled_after(time, values[:len(probes)],
                                    [operating[probe] for probe in probes], SETTLED)
    return operating, final, None if settled is None else max(settled - ramp, 0.0)


def one_cell():
    """Cell 0 calibrates in its slot of every refresh, and the spare holds CAL in between.

    The other cells stay in service with their hold nodes where they started, so that the run
    takes steps only around two handovers a refresh. Cell 0 meets CAL as in the rotation: the
    spare leaves at cell 0's break and joins again in the next slot, with the pre-sets of both
    joins.
    """
    schedule = array_deck.Schedule(outp=[0])
    schedule.leave(SPARE, FIRST_SLOT - SLOT, False)
    for refresh in range(REFRESHES):
        start = FIRST_SLOT + refresh * REFRESH
        schedule.calibrate(0, start, True)
        join, following = start + SLOT, start + REFRESH
        changes = {
            f"calen{SPARE}": [(at(join, MAKE), 1), (at(following, BREAK - 16), 0)],
            f"dn{SPARE}": [(join, 1), (following, 0)],
            f"samp{SPARE}": [(at(join, SAMPLE_CLOSE), 1), (at(following, SAMPLE_OPEN - 16), 0)],
        } | array_deck.bias_changes(join)
        for name, events in changes.items():
            schedule.changes[name].extend(events)
    return schedule


def main():
    env = whole.Environment()
    figures = {}
    worst_bias = 0
    with open(env.folder / "bias.txt", "w") as out:
        for ramp, after in RAMPS:
            operating, final, settled = bias_power_up(env, ramp, after)
            label = f"{ramp * 1e9:.0f}ns"
            out.write(f"supply ramp {ramp:.0e} s, run {after:.0e} s after it\n")
            error = 0
            for line, probe in BIAS_LINES.items():
                distance = 1e3 * abs(final[probe] - operating[probe])
                error = max(error, distance)
                out.write(f"  {line}: operating point {operating[probe]:.4f} V, "
                          f"end of run {final[probe]:.4f} V\n")
            out.write(f"  supply current: operating point {-operating['i(vdd)'] * 1e6:.1f} uA, "
                      f"end of run {-final['i(vdd)'] * 1e6:.1f} uA\n")
            figures[f"bias_error_{label}_mv"] = error
            figures[f"supply_{label}_ua"] = -final["i(vdd)"] * 1e6
            # from the end of the ramp until every line stays within 10 mV
            if settled is not None:
                figures[f"bias_settled_{label}_us"] = settled * 1e6
            worst_bias = max(worst_bias, error)

    worst = 0
    cases = (("vdd", 0.0, POWER_UP), ("vss", 0.0, None))
    with open(env.folder / "startup.txt", "w") as out:
        for rail, level, ramp in cases:
            currents = run(env, rail, level, ramp)
            out.write(f"{rail}: cell 0 current after refreshes 1 to {REFRESHES}, uA: "
                      + " ".join(f"{value * 1e6:.4f}" for value in currents) + "\n")
            error = np.abs(currents - currents[-1])
            if abs(currents[-1] - UNIT) > DEAD * UNIT:
                # a bias that never started leaves a steady cell far from its current
                print(f"start-up from {rail}: cell 0 ends at {currents[-1] * 1e6:.2f} uA")
                worst = REFRESHES + 1
                continue
            if error[-2] > TOLERANCE:
                raise SystemExit(f"start-up from {rail} has not converged: the last two "
                                 f"refreshes differ by {error[-2] * 1e9:.0f} nA")
            outside = np.flatnonzero(error > TOLERANCE)
            worst = max(worst, outside[-1] + 2 if outside.size else 1)
            figures[f"startup_{rail}_first_error_pct"] = 100 * (currents[0] - currents[-1]) / UNIT
    print(f"bias_error_mv = {worst_bias:.4g}")
    print(f"refreshes = {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
