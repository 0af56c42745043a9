#!/usr/bin/env python3
import whole
from whole import CELLS, PERIOD, UNIT
from model import measure

EDGE = 50e-12
SLOT = 16 * PERIOD
REFRESH = CELLS * SLOT
LEVEL = {0: "0", 1: "{vdd}"}
CALIBRATING = {"dp": 1, "dn": 1, "calen": 1, "samp": 1}

SAMPLE_CLOSE = 2 * PERIOD
SAMPLE_OPEN = 13 * PERIOD
RETURN = 15 * PERIOD

FIRST_SLOT = 7.5e-9
DELAY = 20e-9


def steering(to_outp):
    return {"dp": 0 if to_outp else 1, "dn": 1 if to_outp else 0, "calen": 0, "samp": 0}


def calibration(start, to_outp):
    """Control changes by signal of a cell whose slot starts at `start`."""
    changes = {
        "calen": [(start - PERIOD, 1), (start + SLOT, 0)],
        "dp": [(start, 1)],
        "dn": [(start, 1)],
        "samp": [(start + SAMPLE_CLOSE, 1), (start + SAMPLE_OPEN, 0)],
    }
    changes["dp" if to_outp else "dn"].append((start + RETURN, 0))
    return changes


def leaving(start, to_outp):
    """Changes of a cell that calibrates from the start and leaves in the slot at `start`."""
    return {signal: [(time, level) for time, level in events if level == 0]
            for signal, events in calibration(start, to_outp).items()}


def pwl(initial, changes):
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return " ".join(f"{time * 1e9:.4f}n {LEVEL[value]}" for time, value in points)


def array_deck(env, title, holds, initial, changes, probes, stop):
    """Array, bias and load, with cell 0 into OUTP through the sense source vsense."""
    ports = "\n".join("+ " + " ".join(f"{signal}{cell}" for cell in range(CELLS))
                      for signal in ("dp", "dn", "calen", "samp"))
    sources = []
    for cell in range(CELLS):
        for signal, level in initial[cell].items():
            name = f"{signal}{cell}"
            points = pwl(level, changes.get(cell, {}).get(signal, []))
            sources.append(f"v{name} {name}src 0 pwl({points})")
            sources.append(f"r{name} {name}src {name} 100")
    sources = "\n".join(sources)
    ic = " ".join(f"v(xarr.xc{cell}.g)={hold:.6f}" for cell, hold in enumerate(holds))
    probes = " ".join(probes)
    return f"""{title}
.include {env.header}
.include {env.netlist}
.include {whole.ROOT}/spice/steer_array.spice

* supply and bias
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 steer_bias

* array and load
xarr vdd 0 ibias vbc vgref cal outpa outn
{ports} steer_array
vsense outpa outp 0
xl outp outn 0 steer_load
cbp outp 0 1p
cbn outn 0 1p

* controls
{sources}

.ic {ic}
* gear, because the trapezoidal rule leaves about 1 uA of ringing on i(vsense) after each handover
.options klu method=gear reltol=1e-4
.control
save {probes}
tran 1n {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata array.wave {probes}
.endc
.end
"""


def main():
    env = whole.Environment()
    vgref = whole.bias_point(env)

    # cell 0 is calibrating at the start
    initial = {cell: steering(False) for cell in range(CELLS)}
    initial[0] = CALIBRATING
    changes = {0: leaving(FIRST_SLOT, True)}
    first = FIRST_SLOT + SAMPLE_OPEN + DELAY

    # the other cells take CAL in turn as in service, because a CAL left alone is pulled to
    # ground by the reference sink and upsets VBC and VGREF for about 150 ns. Cells 1 and 2
    # calibrate twice so that both samples fall at the same point of a slot.
    last = first + REFRESH
    for slot in range(1, int((last - FIRST_SLOT) / SLOT) + 1):
        cell = (slot - 1) % (CELLS - 1) + 1
        for signal, events in calibration(FIRST_SLOT + slot * SLOT, False).items():
            changes.setdefault(cell, {}).setdefault(signal, []).extend(events)

    probes = ["i(vsense)", "v(xarr.xc0.g)"]
    deck = array_deck(env, "droop of a held cell over one refresh", [vgref] * CELLS,
                      initial, changes, probes, last + DELAY)
    whole.ngspice(env, deck, "droop")
    time, (current, gate) = measure.read_wrdata(env.folder / "array.wave", probes)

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
