#!/usr/bin/env python3
import numpy as np

import array_deck
import whole
from array_deck import CELLS, PERIOD, SLOT
from whole import CLOCK_DELAY, SETTLED, ngspice
from model import measure

LEAVING = 8
RETURNING = LEAVING - 1
SPARE = CELLS - 1
DRIVEN = (RETURNING, LEAVING, SPARE)
COMBINATIONS = [(0, 0), (0, 1), (1, 0), (1, 1)]

# edges are counted from edge 0 of slot P-1, so the boundary is edge 16
BOUNDARY = 16
HELD = {(0, 0): LEAVING - 1, (1, 0): LEAVING, (1, 1): LEAVING + 1}
STEP = (LEAVING + 1, LEAVING - 1)
OPEN, CLOSE = -1, 2
BEFORE, AFTER = -3, 3
FIRST = 10
LAST = BOUNDARY + AFTER
# the run of (0, 0) starts at code P+1 and steps to P-1 on edge 10, the ordinary step that
# the step of (0, 1) across the boundary is measured against
REFERENCE = BOUNDARY + BEFORE - AFTER
REFERENCE_FIRST = REFERENCE + BEFORE - 1

# in the whole circuit the sequencer's outputs change 0.67 to 1.14 ns after the source edge
# of the clock, and CALEN, SAMP, PRESET and PRECAL reach the array 0.18 to 0.42 ns later
SEQUENCER = 0.85e-9
BUFFER = 0.25e-9
# spine wire and the clock inputs of the 14 drivers left out (6.7 fF each)
CLOCK_LOAD = 100e-15 + 14 * 6.7e-15
# against 10 ps the charges with a code step moved by up to 3.3 fC at 100 ps and 0.6 fC at
# 50 ps, and by 0.1 fC at 25 ps
TMAX = 25e-12


def bit(code, index):
    return int(code > index)


def plan(combination):
    """Code from each edge of the run, and the edges whose charge is taken."""
    if combination == (0, 1):
        high, low = STEP
        codes = {edge: high if edge < BOUNDARY else low for edge in range(FIRST, LAST + 1)}
        return codes, [BOUNDARY]
    if combination == (0, 0):
        codes = {edge: HELD[combination] if edge >= REFERENCE else STEP[0]
                 for edge in range(REFERENCE_FIRST, LAST + 1)}
        return codes, [BOUNDARY, REFERENCE]
    return {edge: HELD[combination] for edge in range(FIRST, LAST + 1)}, [BOUNDARY]


def driver_state(cell, edge, code):
    """D and OFF that a driven cell's driver holds from `edge`."""
    if edge < BOUNDARY:
        carried = {RETURNING: None, LEAVING: LEAVING, SPARE: RETURNING}[cell]
    else:
        carried = {RETURNING: RETURNING, LEAVING: None, SPARE: LEAVING}[cell]
    return (0, 1) if carried is None else (bit(code, carried), 0)


def driver_ic(cell, data, off):
    inner = {"dm": data, "dmb": 1 - data, "dmt": data, "dt": data, "ds": 1 - data,
             "om": off, "omb": 1 - off, "os": 1 - off, "oq": off}
    outputs = {f"dp{cell}": 1 - data * (1 - off), f"dn{cell}": 1 - (1 - data) * (1 - off)}
    return ([f"v(xd{cell}.{node})={{vdd*{level}}}" for node, level in inner.items()]
            + [f"v({node})={{vdd*{level}}}" for node, level in outputs.items()])


def deck(env, name, codes, gates, probes):
    first, last = min(codes), max(codes)

    def source(edge):
        return whole.edge_time(edge - first)

    fixed = [cell for cell in range(CELLS - 1) if cell not in DRIVEN]
    for cell in fixed:
        if len({bit(code, cell) for code in codes.values()}) > 1:
            raise ValueError(f"cell {cell} has no driver and cannot switch")
    schedule = array_deck.Schedule(outp=[cell for cell in fixed if bit(codes[first], cell)])
    start = source(0) + SEQUENCER + BUFFER
    schedule.leave(RETURNING, start, False)
    schedule.calibrate(LEAVING, start + SLOT, False)

    # driven cells, the driver latching on each edge what the sequencer set after the one before
    holds = []
    drivers = []
    for cell in DRIVEN:
        for side in ("dp", "dn"):
            del schedule.initial[f"{side}{cell}"], schedule.changes[f"{side}{cell}"]
        states = {edge: driver_state(cell, edge, code) for edge, code in codes.items()}
        data, off = states[first]
        for index, signal in enumerate((f"sel{cell}", f"off{cell}")):
            schedule.initial[signal] = states[first][index]
            schedule.changes[signal] = [(source(edge - 1) + SEQUENCER, state[index])
                                        for edge, state in states.items() if edge > first]
        holds += driver_ic(cell, data, off)
        drivers += [f"xbs{cell} sel{cell} 0 0 vdd vdd d{cell} sky130_fd_sc_hd__buf_2",
                    f"xbo{cell} off{cell} 0 0 vdd vdd o{cell} sky130_fd_sc_hd__buf_2",
                    f"xd{cell} vdd 0 clkd d{cell} o{cell} dp{cell} dn{cell} steer_driver"]
    holds += [f"v(xarr.{whole.array_net(env, cell, 'g')})={gate:.6f}"
              for cell, gate in enumerate(gates)]

    ports = "\n".join("+ " + " ".join(f"{signal}{cell}" for cell in range(CELLS))
                      for signal in ("dp", "dn", "calen", "samp"))
    newline = "\n"
    stop = source(last + 1) + 0.5e-9
    return f"""handover {name}
.include {env.header}
.include {env.netlist}
{whole.array_include(env)}

* array, bias and load first, as in steer_top
vdd vdd 0 {{vdd}}
ib ibias 0 25u
cib ibias 0 1p
xarr vdd 0 ibias vbc vgref cal outp outn
{ports} steer_array
xb vdd 0 ibias vbc vgref cal preset precal steer_bias
xl loadp loadn 0 steer_load
vsp outp loadp 0
vsn outn loadn 0
cbp outp 0 1p
cbn outn 0 1p
cwop outp 0 40f
cwon outn 0 40f

* clock buffers of steer_top
rclk clksrc clk 50
vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY - 25e-12:.4e} 50p 50p 1.2n {PERIOD:.4e})
xck0 clk 0 0 vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
xck1 ck0 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_8
cwck clkd 0 {CLOCK_LOAD:.4e}

* drivers of cells {RETURNING}, {LEAVING} and the spare
{newline.join(drivers)}

* controls
{schedule.sources()}

.ic {" ".join(holds)}
.options klu
.control
save {" ".join(probes)}
tran {array_deck.STEP:.4e} {stop:.4e} 0 {TMAX:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.wave {" ".join(probes)}
.endc
.end
"""


def probes_of(env):
    probes = ["i(vsp)", "i(vsn)", "v(clkd)", "v(cal)"]
    for cell in DRIVEN:
        probes += [f"v(xarr.{whole.array_net(env, cell, 'b')})", f"v(dp{cell})", f"v(dn{cell})"]
    return probes


def charge(time, current, edges, edge):
    """Charge from edge-1 to edge+2, less the settled level before `edge` until it and the
    settled level after it from then on."""
    before, after = measure.sample(time, current, edges[[edge + BEFORE, edge + AFTER]] + SETTLED)
    start, change, stop = edges[[edge + OPEN, edge, edge + CLOSE]]
    value = (measure.handover_charge(time, current, start, change, before, 1.0)
             + measure.handover_charge(time, current, change, stop, after, 1.0))
    return value, before, after


def run(env, combination, gates, log):
    codes, measured = plan(combination)
    name = "handover_{}{}".format(*combination)
    probes = probes_of(env)
    ngspice(env, deck(env, name, codes, gates, probes), name)
    time, columns = measure.read_wrdata(env.folder / f"{name}.wave", probes)
    named = dict(zip(probes, columns))

    first = min(codes)
    crossings = measure.crossings(time, named["v(clkd)"], env.vdd / 2)
    if len(crossings) < LAST - first + 1:
        raise SystemExit(f"{name}: found {len(crossings)} driver clock edges, "
                         f"the run needs {LAST - first + 1}")
    edges = np.full(LAST + 1, np.nan)
    edges[first:] = crossings[:LAST - first + 1]

    current = named["i(vsp)"] - named["i(vsn)"]
    found = []
    for edge in measured:
        try:
            value, before, after = charge(time, current, edges, edge)
        except ValueError as error:
            raise SystemExit(f"{name}, edge {edge}: {error}") from None
        log.write(f"{name} edge {edge}: {value * 1e15:.3f} fC, settled {before * 1e6:.3f} uA "
                  f"before and {after * 1e6:.3f} uA after\n")
        found.append(value)
    return found


def charges(env, gates=None):
    """Charge of the boundary into slot 8 for each (b_ret, b_leave), in coulombs.

    gates are the hold nodes of the 17 cells, as a calibration left them; without them every
    hold node starts at VGREF, and a cell's raw error then enters the charge.
    """
    if gates is None:
        gates = [whole.bias_point(env)] * CELLS
    found = {}
    with open(env.folder / "handover.txt", "w") as log:
        for combination in COMBINATIONS:
            found[combination] = run(env, combination, gates, log)
        boundary, step = found[(0, 0)]
        found[(0, 0)] = [boundary]
        found[(0, 1)][0] -= step
        log.write(f"ordinary step from {STEP[0]} to {STEP[1]}: {step * 1e15:.3f} fC\n")
    return {combination: values[0] for combination, values in found.items()}


def main():
    env = whole.Environment()
    for (returning, leaving), value in charges(env).items():
        print(f"handover_{returning}{leaving}_fc = {value * 1e15:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
