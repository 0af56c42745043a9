#!/usr/bin/env python3
import resource

import numpy as np

import sequencer
import whole
from model import measure, streams

RELEASE = 4
# 80 cycles leave about 60 whole periods, almost four slots of the rotation, to average over
CYCLES = 80
SKIP = 20
TMAX = 100e-12
# the gate-level sequencer runs about 10 s of CPU a cycle, so it is averaged over two slots
# of the rotation from the same edge as the whole circuit
SEQUENCER_PERIODS = 32


def average_power(env, wave, supply, clock, periods=None):
    """Supply power over whole periods of the drivers' clock after the start-up edges."""
    time, (current, level) = measure.read_wrdata(wave, [supply, clock])
    edges = measure.crossings(time, level, env.vdd / 2)
    least = SKIP + 40 if periods is None else SKIP + periods + 2
    if len(edges) < least:
        raise SystemExit(f"found {len(edges)} clock edges in {wave.name}, expected at least {least}")
    last = len(edges) - 2 if periods is None else SKIP + periods

    start, stop = edges[SKIP], edges[last]
    times, values = measure.window(time, current, start, stop)
    average = -np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start)
    return average * env.vdd


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    env = whole.Environment()
    codes = [8] * RELEASE + [int(code) for code in streams.tone_stream()[:CYCLES]]
    wave = whole.whole_circuit(env, codes, RELEASE, ["i(vdd)", "v(xtop.clkd)"], "power", TMAX)
    circuit = average_power(env, wave, "i(vdd)", "v(xtop.clkd)")

    # the sequencer on the kit's cells, on the stream of the run above
    before = cpu()
    wave = sequencer.run(env, SKIP + SEQUENCER_PERIODS + 2, RELEASE, env.folder / "power.therm",
                         TMAX)
    logic = average_power(env, wave, "i(vseq)", "v(clkd)", SEQUENCER_PERIODS)

    print(f"sequencer_mw = {logic * 1e3:.4g}")
    print(f"power_mw = {(circuit + logic) * 1e3:.4g}")
    print(f"sequencer_cpu_s = {cpu() - before:.1f}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
