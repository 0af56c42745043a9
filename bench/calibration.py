#!/usr/bin/env python3
import numpy as np

import array_deck
import whole
from array_deck import CELLS, PERIOD, SLOT
from whole import UNIT
from model import measure

SPARE = CELLS - 1
SETTLE_CYCLES = 12
RAMP_HOLD = 2
# the measured cell is held two cycles at a time and read at the end of the second, as in
# the dac bench
TOGGLE_CYCLES = range(4, 12)
READ_BEFORE_EDGE = 0.25e-9
TMAX = 1e-9
MIDDLE = 8


def plan():
    """Control schedule and read times of one calibration of every cell.

    The spare calibrates from the start while cells 0 to 15 step from OUTN to OUTP one by one
    (their raw currents, as the dac bench's ramp under reset). Then every cell calibrates once in
    the order of the rotation, and each is read in the slot after its own by moving it between
    the outputs, the spare in the slot of cell 0's second calibration.
    """
    ramp_start = SETTLE_CYCLES * PERIOD
    ramp_reads = [ramp_start + (RAMP_HOLD * (step + 1)) * PERIOD - READ_BEFORE_EDGE
                  for step in range(CELLS)]
    first = ramp_start + (RAMP_HOLD * CELLS + 2) * PERIOD

    schedule = array_deck.Schedule(outp=[])
    schedule.leave(SPARE, first - SLOT, False)
    for step in range(1, CELLS):
        schedule.changes[f"dp{step - 1}"].append((ramp_start + RAMP_HOLD * step * PERIOD, 0))
        schedule.changes[f"dn{step - 1}"].append((ramp_start + RAMP_HOLD * step * PERIOD, 1))

    # code 8 in service from here on, so that the cells are read at mid-scale
    settle = first - 2 * PERIOD
    for cell in range(SPARE):
        on_outp = cell < MIDDLE
        schedule.changes[f"dp{cell}"].append((settle, 0 if on_outp else 1))
        schedule.changes[f"dn{cell}"].append((settle, 1 if on_outp else 0))

    reads = []
    for slot in range(CELLS + 1):
        start = first + slot * SLOT
        cell = slot % CELLS
        schedule.calibrate(cell, start, cell < MIDDLE)
        if not slot:
            continue
        measured = slot - 1
        on_outp = measured < MIDDLE
        low, high = [], []
        for cycle in TOGGLE_CYCLES:
            edge = start + cycle * PERIOD
            moved = (cycle - TOGGLE_CYCLES.start) // RAMP_HOLD % 2 == 1
            to_outp = on_outp != moved
            schedule.changes[f"dp{measured}"].append((edge, 0 if to_outp else 1))
            schedule.changes[f"dn{measured}"].append((edge, 1 if to_outp else 0))
            if (cycle - TOGGLE_CYCLES.start) % RAMP_HOLD == RAMP_HOLD - 1:
                (high if to_outp else low).append(edge + PERIOD - READ_BEFORE_EDGE)
        reads.append((measured, low, high))
    restore = first + (CELLS + 1) * SLOT
    return schedule, ramp_reads, reads, restore


def run(env, name="calibration"):
    """Raw and calibrated current of every cell of the array alone, A, by cell, the load of a
    side, ohm, and each cell's hold node after its calibration, V.

    The spare has no raw figure (nan), since it calibrates through the ramp as under reset.
    """
    schedule, ramp_reads, reads, stop = plan()
    vgref = whole.bias_point(env)
    gates = [f"v(xarr.{whole.array_net(env, cell, 'g')})" for cell in range(CELLS)]
    time, (current, outp, *held) = array_deck.simulate(
        env, name, "one calibration of every cell of the array", schedule, [vgref] * CELLS,
        ["i(vsense)", "v(outp)"] + gates, stop, TMAX)

    ramp = measure.sample(time, current, ramp_reads)
    raw = np.append(np.diff(ramp)[:SPARE], np.nan)
    calibrated = np.zeros(CELLS)
    holds = np.zeros(CELLS)
    for cell, low, high in reads:
        calibrated[cell] = (measure.sample(time, current, high).mean()
                            - measure.sample(time, current, low).mean())
        holds[cell] = measure.sample(time, held[cell], low[:1])[0]
    if np.any(calibrated < 0.5 * UNIT) or np.any(raw[:SPARE] < 0.5 * UNIT):
        raise SystemExit("a cell read less than half the unit current in the calibration run")
    load = np.mean(measure.sample(time, outp, ramp_reads[1:])
                   / measure.sample(time, current, ramp_reads[1:]))
    return raw, calibrated, load, holds


def main():
    env = whole.Environment()
    raw, calibrated, load, _ = run(env)
    np.savetxt(env.folder / "calibration.txt", np.column_stack([raw, calibrated]) * 1e6,
               header="raw and calibrated current of cells 0 to 16, uA", fmt="%.5f")
    print(f"raw_error_pct = {measure.worst_cell_error(raw[:SPARE]):.4g}")
    print(f"cal_error_pct = {measure.worst_cell_error(calibrated):.4g}")
    print(f"load_ohm = {load:.5g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
