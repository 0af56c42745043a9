#!/usr/bin/env python3
from pathlib import Path

import numpy as np

import whole
from whole import UNIT
from model import measure, netlist

STEP_TIME = 150e-9
STOP = 300e-9
EDGE = 50e-12
STEP = 0.01 * UNIT
SWEEP = "dec 50 1k 10g"
CELL = "steer_cell"
OPEN_CELL = "steer_cell_open"
TRIM_GATE = "TRIMGATE"


def open_cell(text):
    """Copy of steer_cell whose trim gate is a node of its own, with it and G as ports."""
    try:
        lines = [line.text for line in netlist.logical_lines(text)]
    except netlist.NetlistError as error:
        raise SystemExit(str(error))
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise SystemExit(f"found {len(starts)} definitions of {CELL} in the netlist")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].lower().split()[0] in (".ends", ".subckt")]
    if not ends or not lines[ends[0]].lower().startswith(".ends"):
        raise SystemExit(f"{CELL} has no .ends before the next .subckt")
    header, body = lines[start].split(), lines[start + 1:ends[0]]

    ports = header[2:]
    for position, token in enumerate(ports):
        if "=" in token or token.lower() == "params:":
            ports, parameters = ports[:position], ports[position:]
            break
    else:
        parameters = []
    nodes = {token.lower() for line in body for token in line.split()[1:]}
    if "g" in (port.lower() for port in ports) or TRIM_GATE.lower() in nodes:
        raise SystemExit(f"{CELL} already has a port G or a node {TRIM_GATE}")

    # the trim is the transistor with its gate on G and its source or drain on S
    trims = []
    for index, line in enumerate(body):
        tokens = line.split()
        positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
        kind = tokens[0][0].lower()
        if kind == "m":
            terminals, model = positional[:4], positional[4:5]
        elif kind == "x":
            terminals, model = positional[:-1], positional[-1:]
        else:
            continue
        if len(terminals) != 4 or not model:
            continue
        if kind == "x" and "fet" not in model[0].lower():
            continue
        drain, gate, source, _ = (node.lower() for node in terminals)
        if gate == "g" and "s" in (drain, source):
            trims.append(index)
    if len(trims) != 1:
        raise SystemExit(f"found {len(trims)} devices in {CELL} with the gate on G and the "
                         "source or drain on S, expected exactly one")

    tokens = body[trims[0]].split()
    tokens[2] = TRIM_GATE
    body[trims[0]] = " ".join(tokens)
    header = [".subckt", OPEN_CELL, *ports, "G", TRIM_GATE, *parameters]
    return "\n".join([" ".join(header), *body, f".ends {OPEN_CELL}", ""])


def idle_array(env):
    """The array in service beside the cell in calibration, for the load that CAL carries: the off
    calibration switches of the other cells and, once drawn, the wiring. Every cell steers to
    OUTP with its sampling switch open, so its drain sits at the service level as in the rotation;
    its hold node is left to the switches' leakage, which holds it near VGREF. The array holds all
    17 cells where the others are 16, which adds one off switch."""
    controls = "\n".join("+ " + " ".join([level] * whole.CELLS) for level in ("0", "vdd", "0", "0"))
    return f"""{whole.array_include(env)}
xidle vdd 0 ibias vbc vgref cal outp outn
{controls} steer_array"""


def cell_in_calibration(env, cell):
    return f"""* supply and bias
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 0 steer_bias

* cell in calibration, steering pair off
{cell}
{idle_array(env)}
xl outp outn 0 steer_load
vdp dpsrc 0 {{vdd}}
rdp dpsrc dp 100
vdn dnsrc 0 {{vdd}}
rdn dnsrc dn 100
vcalen calensrc 0 {{vdd}}
rcalen calensrc calen 100
vsamp sampsrc 0 {{vdd}}
rsamp sampsrc samp 100
"""


def loop_gain(env, title, circuit, driver, load):
    """T(f) of the loop broken between the driver and load nodes, from two ac runs.

    The probe source sits between the two nodes and the current is injected into the driver.
    """
    voltage, current = env.folder / "voltage.data", env.folder / "current.data"
    for path in (voltage, current):
        path.unlink(missing_ok=True)
    whole.ngspice(env, f"""{title}
{circuit}
* loop break
vprobe {load} {driver} dc 0 ac 1
iinj 0 {driver} dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac {SWEEP}
wrdata {voltage.name} v({driver}) v({load})
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac {SWEEP}
wrdata {current.name} i(vprobe)
.endc
.end
""", "loopgain")
    frequency, (driven, loaded) = measure.read_ac(voltage, [f"v({driver})", f"v({load})"])
    again, (through,) = measure.read_ac(current, ["i(vprobe)"])
    if not np.array_equal(frequency, again):
        raise SystemExit("the two ac runs have different frequencies")

    # i(vprobe) flows from the load side to the driver side
    return frequency, measure.double_injection(driven, loaded, -through)


def step_deck(env):
    cell = "x vdd 0 ibias vbc vgref cal outp outn dp dn calen samp steer_cell"
    return f"""calloop step of one cell in calibration
.include {env.header}
.include {env.netlist}

{cell_in_calibration(env, cell)}
* one percent of the unit current into CAL
istep 0 cal pwl(0 0 {STEP_TIME:.4e} 0 {STEP_TIME + EDGE:.4e} {STEP:.4e})

.options reltol=1e-5
.control
save v(x.g)
tran 50p {STOP:.4e}
set wr_singlescale
set wr_vecnames
wrdata calloop.wave v(x.g)
.endc
.end
"""


def main():
    env = whole.Environment()

    # loop gain
    (env.folder / f"{OPEN_CELL}.spice").write_text(open_cell(Path(env.netlist).read_text()))
    cell = f"x vdd 0 ibias vbc vgref cal outp outn dp dn calen samp g {TRIM_GATE} {OPEN_CELL}"
    circuit = f""".include {env.header}
.include {env.netlist}
.include {OPEN_CELL}.spice

{cell_in_calibration(env, cell)}"""
    frequency, gain = loop_gain(env, "calloop loop gain of one cell in calibration", circuit,
                                "g", TRIM_GATE)
    margin, crossover = measure.loop_margin(frequency, gain)
    with open(env.folder / "loopgain.txt", "w") as out:
        out.write("frequency_hz gain_db phase_deg\n")
        for point, value in zip(frequency, gain):
            out.write(f"{point:.6e} {20 * np.log10(abs(value)):.4f} "
                      f"{np.degrees(np.angle(value)):.3f}\n")

    # step response
    whole.ngspice(env, step_deck(env), "calloop")
    time, (gate,) = measure.read_wrdata(env.folder / "calloop.wave", ["v(x.g)"])
    overshoot, final = measure.step_overshoot(time, gate, STEP_TIME)
    start = measure.sample(time, gate, [STEP_TIME])[0]
    tau = measure.settling_time(time, gate, STEP_TIME, final, abs(final - start) / np.e)

    print(f"phase_margin_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossover * 1e-6:.4g}")
    print(f"calloop_overshoot_pct = {overshoot * 100:.3g}")
    print(f"calloop_tau_ns = {tau * 1e9:.4g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
