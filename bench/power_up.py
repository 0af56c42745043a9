#!/usr/bin/env python3
import numpy as np

import whole
from whole import CELLS, SETTLED, SLOT, UNIT
from model import measure

RAMP = 20e-9
CODE = 8
RELEASE = 20
REFRESHES = 5
# cycles of a slot away from the handover and the moves of CAL
QUIET = range(5, 13)
LOAD = 200.0
TOLERANCE = 0.002 * UNIT
TMAX = 100e-12
PROBES = ["v(outp)", "v(outn)", "v(xtop.clkd)"]


def slot_levels(time, diff, edges, slot0, slots):
    """Mean settled differential output over the quiet cycles of each slot."""
    levels = []
    for slot in range(slots):
        first = slot0 + slot * SLOT
        levels.append(measure.sample(time, diff, edges[[first + cycle for cycle in QUIET]]
                                     + SETTLED).mean())
    return np.array(levels)


def main():
    env = whole.Environment()
    slot0 = RELEASE + whole.RELEASE_TO_SLOT0
    slots = REFRESHES * CELLS
    codes = [CODE] * (slot0 + slots * SLOT + 1)
    wave = whole.whole_circuit(env, codes, RELEASE, PROBES, "power_up", TMAX, RAMP)

    time, (outp, outn, clock) = measure.read_wrdata(wave, PROBES)
    # CLKD stays below half the supply on the first edges of the ramp, and lags its
    # source edge by up to a period while the supply rises
    edges = measure.numbered_edges(measure.crossings(time, clock, env.vdd / 2),
                                   whole.CLOCK_DELAY, whole.PERIOD, len(codes) - 1)
    levels = slot_levels(time, outp - outn, edges, slot0, slots).reshape(REFRESHES, CELLS)

    # each slot against the same slot of the last refresh, as a cell current through the load
    error = np.abs(levels - levels[-1]).max(axis=1) / LOAD
    outside = np.flatnonzero(error[:-1] > TOLERANCE)
    with open(env.folder / "power_up.txt", "w") as out:
        out.write(f"slot levels of code {CODE}, mV, one refresh a line from slot 0 "
                  f"({edges[slot0] * 1e6:.3f} us)\n")
        for row in levels:
            out.write(" ".join(f"{value * 1e3:.3f}" for value in row) + "\n")
    print(f"refreshes = {outside[-1] + 2 if outside.size else 1}")
    for refresh, value in enumerate(error[:-1], 1):
        print(f"refresh_{refresh}_error_pct = {100 * value / UNIT:.4g}")
    print(f"common_mode_mv = {1e3 * (outp[-1] + outn[-1]) / 2:.4g}")
    print(f"slot0_us = {edges[slot0] * 1e6:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
