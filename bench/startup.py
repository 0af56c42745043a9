#!/usr/bin/env python3
import numpy as np

import array_deck
import whole
from array_deck import BREAK, CELLS, MAKE, REFRESH, SAMPLE_CLOSE, SAMPLE_OPEN, SLOT, at
from whole import UNIT
from model import measure

FIRST_SLOT = 47.5e-9
# five refreshes tell a start within four, the row's limit, from one that is slower
REFRESHES = 5
MIDDLE = 300e-9
TAIL = 10e-9
TOLERANCE = 0.002 * UNIT
TMAX = 1e-9


def run(env, rail, level):
    times = FIRST_SLOT + np.arange(REFRESHES) * REFRESH + MIDDLE
    stop = times[-1] + TAIL

    time, (current,) = array_deck.simulate(
        env, f"startup_{rail}", f"start-up of the calibration from {rail}", one_cell(),
        [level] * CELLS, ["i(vsense)"], stop, TMAX)
    return measure.sample(time, current, times)


def one_cell():
    """Cell 0 calibrates in its slot of every refresh, and the spare holds CAL in between.

    The other cells stay in service with their hold nodes where they started, so that the run
    takes steps only around two handovers a refresh. Cell 0 meets CAL as in the rotation: the
    spare leaves at cell 0's break and joins again in the next slot, with the pre-sets of both
    joins.
    """
    spare = CELLS - 1
    schedule = array_deck.Schedule(outp=[0])
    schedule.leave(spare, FIRST_SLOT - SLOT, False)
    for refresh in range(REFRESHES):
        start = FIRST_SLOT + refresh * REFRESH
        schedule.calibrate(0, start, True)
        join, following = start + SLOT, start + REFRESH
        changes = {
            f"calen{spare}": [(at(join, MAKE), 1), (at(following, BREAK - 16), 0)],
            f"dn{spare}": [(join, 1), (following, 0)],
            f"samp{spare}": [(at(join, SAMPLE_CLOSE), 1), (at(following, SAMPLE_OPEN - 16), 0)],
        } | array_deck.bias_changes(join)
        for name, events in changes.items():
            schedule.changes[name].extend(events)
    return schedule


def main():
    env = whole.Environment()
    figures = {}
    worst = 0
    with open(env.folder / "startup.txt", "w") as out:
        for rail, level in (("vdd", env.vdd), ("vss", 0.0)):
            currents = run(env, rail, level)
            out.write(f"{rail}: cell 0 current after refreshes 1 to {REFRESHES}, uA: "
                      + " ".join(f"{value * 1e6:.4f}" for value in currents) + "\n")
            error = np.abs(currents - currents[-1])
            if error[-2] > TOLERANCE:
                raise SystemExit(f"start-up from {rail} has not converged: the last two "
                                 f"refreshes differ by {error[-2] * 1e9:.0f} nA")
            outside = np.flatnonzero(error > TOLERANCE)
            worst = max(worst, outside[-1] + 2 if outside.size else 1)
            figures[f"startup_{rail}_first_error_pct"] = 100 * (currents[0] - currents[-1]) / UNIT
    print(f"refreshes = {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
