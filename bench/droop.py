#!/usr/bin/env python3
import array_deck
import whole
from array_deck import CELLS, PERIOD, REFRESH, SAMPLE_OPEN, SLOT
from whole import UNIT
from model import measure

FIRST_SLOT = 7.5e-9
DELAY = 20e-9
TMAX = 1e-9


def main():
    env = whole.Environment()
    vgref = whole.bias_point(env)
    first = FIRST_SLOT + SAMPLE_OPEN * PERIOD + DELAY
    last = first + REFRESH

    # cell 0 is calibrating at the start, and the other cells take CAL in turn as in
    # service, because a CAL left alone is pulled to ground by the reference sink and
    # upsets VBC and VGREF for about 150 ns. Cells 1 and 2 calibrate twice so that both
    # samples fall at the same point of a slot.
    schedule = array_deck.Schedule(outp=[0])
    schedule.leave(0, FIRST_SLOT, True)
    schedule.rotate(range(1, CELLS), FIRST_SLOT + SLOT, last)

    probes = ["i(vsense)", f"v(xarr.{whole.array_net(env, 0, 'g')})"]
    time, (current, gate) = array_deck.simulate(
        env, "droop", "droop of a held cell over one refresh", schedule, [vgref] * CELLS,
        probes, last + DELAY, TMAX)

    start, end = measure.sample(time, current, [first, last])
    held = measure.sample(time, gate, [first, last])
    with open(env.folder / "droop.txt", "w") as out:
        out.write(f"cell 0 current at {first:.4e} s: {start:.6e} A\n")
        out.write(f"cell 0 current at {last:.4e} s: {end:.6e} A\n")
        out.write(f"hold node: {held[0]:.6f} V to {held[1]:.6f} V\n")
    print(f"droop_pct = {100 * abs(end - start) / UNIT:.4g}")
    print(f"hold_slope_uv_per_us = {(held[1] - held[0]) / REFRESH:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
