#!/usr/bin/env python3
import numpy as np

import whole
from model import measure, streams

RELEASE = 4
# 80 cycles leave about 60 whole periods, almost four slots of the rotation, to average over
CYCLES = 80
SKIP = 20
TMAX = 100e-12


def main():
    env = whole.Environment()
    codes = [8] * RELEASE + [int(code) for code in streams.tone_stream()[:CYCLES]]
    wave = whole.whole_circuit(env, codes, RELEASE, ["i(vdd)", "v(xtop.clkd)"], "power", TMAX)
    time, (supply, clock) = measure.read_wrdata(wave, ["i(vdd)", "v(xtop.clkd)"])
    edges = measure.crossings(time, clock, env.vdd / 2)
    if len(edges) < SKIP + 40:
        raise SystemExit(f"found {len(edges)} driver clock edges")

    # whole clock periods after the start-up edges
    start, stop = edges[SKIP], edges[len(edges) - 2]
    times, current = measure.window(time, supply, start, stop)
    average = -np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)) / (stop - start)
    print(f"power_mw = {average * env.vdd * 1e3:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
