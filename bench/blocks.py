#!/usr/bin/env python3
import os
import re
import resource
from pathlib import Path

import numpy as np

import array_deck
import calloop
import droop
import whole
from array_deck import PRECAL_RISE, PRESET_RISE, SAMPLE_OPEN, at
from whole import CELLS, CLOCK_DELAY, PERIOD, SETTLED, SLOT, UNIT, edge_time
from model import measure, netlist

BOLTZMANN = 1.380649e-23
LOAD = 200.0
SPARE = CELLS - 1
REFERENCE = {}

# tail: one cell steps while the others set the output level
STEPPING = 0
TAIL_LEVELS = (0, 8, 15)
TAIL_MIDDLE = 8
TAIL_START = 1
TAIL_HOLD = 4
D_DELAY = 1.0e-9
# clock inputs of the other 16 drivers. The value gives CLKD the rise of 17 drivers on the
# spine, 0.54 ns (20 to 80 %, ss_cold), and it matters because the tail at the sample grows
# by about a fifth for 130 fF more.
DRIVER_CLOCK_LOAD = 125e-15
TAIL_TMAX = 100e-12
TAIL_OPTIONS = "klu method=gear reltol=1e-4"

# output current against the output's voltage. Every dc point falls back to gmin stepping
# in the hsa compatibility mode, about 0.4 s each, and the curve is smooth, so the grid is
# coarse.
SWEEP_STOP = 0.6
SWEEP_STEP = 0.1
TRIM_OUTPUT = 0.2
TRIM_STEP = 1e-3

# coupling of the CAL moves, with cell 1 calibrating after cell 0 as in the rotation
COUPLING_CODES = (4, 12)
COUPLING_SLOT = 4 * PERIOD
PRESET_EDGE = SLOT + PRESET_RISE
COUPLING_TMAX = 100e-12
COUPLING_OPTIONS = "klu method=gear reltol=1e-4"

# droop, once the hold's own settling is over
DROOP_SETTLE = 100e-9

# noise of the array in service at mid-scale
NOISE_BAND = (1e3, 25e6)
NOISE_STOP = 30e6
NOISE_POINT = 6e6
NOISE_POINTS = 20


def reference(env):
    """VGREF of the bias alone, run once a folder."""
    if env.folder not in REFERENCE:
        REFERENCE[env.folder] = whole.bias_point(env)
    return REFERENCE[env.folder]


def circuit(env, controls, outputs=("outp", "outn"), array="steer_array", gates="", include="",
            source="25u"):
    """Array, bias and load in the order of steer_top, then the bench capacitance and controls."""
    ports = "\n".join("+ " + " ".join(f"{signal}{cell}" for cell in range(CELLS))
                      for signal in ("dp", "dn", "calen", "samp"))
    return f""".include {env.header}
.include {env.netlist}
{whole.array_include(env)}
{include}

* array, bias and load first, so that a mismatch sample draws the same devices as in the
* whole circuit
vdd vdd 0 {{vdd}}
ib ibias 0 {source}
cib ibias 0 1p
xarr vdd 0 ibias vbc vgref cal {outputs[0]} {outputs[1]}
{ports}{gates} {array}
xb vdd 0 ibias vbc vgref cal preset precal steer_bias
xl outp outn 0 steer_load

* bench capacitance and the wire from the array to the load
cbp outp 0 1p
cbn outn 0 1p
cwop outp 0 40f
cwon outn 0 40f

* controls
{controls.sources()}
"""


def transient(env, name, title, body, holds, probes, stop, tmax, options):
    ic = " ".join(holds)
    probes = " ".join(probes)
    whole.ngspice(env, f"""{title}
{body}
.ic {ic}
.options {options}
.control
save {probes}
tran 20p {stop:.4e} 0 {tmax:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.wave {probes}
.endc
.end
""", name)
    return env.folder / f"{name}.wave"


def gate_holds(env, level):
    return [f"v(xarr.{whole.array_net(env, cell, 'g')})={level:.6f}" for cell in range(CELLS)]


def service(outp):
    """Cells in service, those in `outp` on OUTP, and the spare calibrating on CAL."""
    controls = array_deck.Schedule(outp=outp)
    controls.initial.update(array_deck.calibrating(SPARE))
    return controls


# settling tail

def latched(driver, data, off, outputs):
    """Initial state of a driver latched on `data` and `off`, with its outputs."""
    nodes = {f"{driver}.dm": data, f"{driver}.dmb": 1 - data, f"{driver}.dmt": data,
             f"{driver}.dt": data, f"{driver}.ds": 1 - data, f"{driver}.om": off,
             f"{driver}.omb": 1 - off, f"{driver}.os": 1 - off, f"{driver}.oq": off,
             outputs[0]: max(off, 1 - data), outputs[1]: max(off, data)}
    return [f"v({node})={{vdd*{value}}}" for node, value in nodes.items()]


def tail_deck(env, level, vgref, name):
    """Fractions missing after the up and the down step of the stepping cell with `level`
    other cells on OUTP, at the settled sample and one cycle later, and the settled samples."""
    controls = service(range(1, level + 1))
    for signal in ("dp", "dn"):
        del controls.initial[f"{signal}{STEPPING}"]
        del controls.changes[f"{signal}{STEPPING}"]

    # D changes well inside the cycle, as from the sequencer, and is latched on the next edge
    up = TAIL_START
    down = up + TAIL_HOLD
    stop = edge_time(down + TAIL_HOLD - 1) + SETTLED + 1e-9
    points = [(0, 0)]
    for edge, value in ((up, 1), (down, 0)):
        time = edge_time(edge - 1) + D_DELAY
        points += [(time, 1 - value), (time + 100e-12, value)]
    stream = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if value else '0'}" for time, value in points)

    driver = f"""
* driver of the stepping cell, clocked as in steer_top
rclk clksrc clk 50
vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_DELAY - 25e-12:.4e} 50p 50p 1.2n {PERIOD:.4e})
xck0 clk 0 0 vdd vdd ck0 sky130_fd_sc_hd__clkbuf_4
xck1 ck0 0 0 vdd vdd clkd sky130_fd_sc_hd__clkbuf_8
cwck clkd 0 100f
cdrivers clkd 0 {DRIVER_CLOCK_LOAD:.4e}
vdata datasrc 0 pwl({stream})
xbd datasrc 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
xd vdd 0 clkd d off dp{STEPPING} dn{STEPPING} steer_driver
"""
    holds = gate_holds(env, vgref) + latched("xd", 0, 0, (f"dp{STEPPING}", f"dn{STEPPING}"))
    probes = ["v(outp)", "v(outn)", "v(clkd)"]
    wave = transient(env, name, f"settling tail of one cell at code {level}",
                     circuit(env, controls) + driver, holds, probes, stop, TAIL_TMAX,
                     TAIL_OPTIONS)
    time, (outp, outn, clock) = measure.read_wrdata(wave, probes)
    edges = measure.crossings(time, clock, env.vdd / 2)
    if len(edges) < down + TAIL_HOLD:
        raise SystemExit(f"{name}: found {len(edges)} driver clock edges, "
                         f"need {down + TAIL_HOLD}")
    settled = measure.sample(time, outp - outn, edges[:down + TAIL_HOLD] + SETTLED)

    fractions = []
    for first in (up, down):
        before, final = settled[first - 1], settled[first + TAIL_HOLD - 1]
        step = final - before
        if abs(step) < UNIT * LOAD:
            raise SystemExit(f"{name}: the step on edge {first} is only {step * 1e3:.2f} mV")
        fractions.append([(final - settled[first + later]) / step for later in (0, 1)])
    return np.array(fractions), settled


def step_tails(env, levels=TAIL_LEVELS):
    """Middle codes of the one-code steps and the fraction of the step still missing, indexed
    by level (k other cells on OUTP, the step between codes k and k + 1), by up and down step,
    and by the settled sample and the one a cycle later.
    """
    vgref = reference(env)
    fractions = []
    for level in levels:
        found, settled = tail_deck(env, level, vgref, f"tail{level}")
        fractions.append(found)
        np.savetxt(env.folder / f"tail{level}.txt", settled,
                   header=f"settled samples of the code {level} to {level + 1} steps, V")
    return np.array(levels) + 0.5, np.array(fractions)


def tail(env):
    """Middle code of the one-code step at mid-scale and the fraction of that step still
    missing at the settled sample, the mean of the up and the down step, positive where the
    output lags.

    The model applies it to every code of a step. Steps of several codes in a stream carry
    about the mid-scale fraction per code, while one-code steps near either end of the range
    carry two to four times as much (design notes).
    """
    codes, fractions = step_tails(env, (TAIL_MIDDLE,))
    return codes, fractions[:, :, 0].mean(axis=1)


# output current

def held_array(env):
    """Copy of steer_array with the hold node of every cell as an extra port, G0 to G16."""
    text = Path(env.netlist).read_text()
    if whole.array_drawn(env):
        try:
            lines = [line.text for line in netlist.logical_lines(text)]
        except netlist.NetlistError as error:
            raise SystemExit(str(error))
        starts = [index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "steer_array"]]
        if len(starts) != 1:
            raise SystemExit(f"found {len(starts)} definitions of steer_array in the netlist")
        end = next(index for index in range(starts[0], len(lines))
                   if lines[index].lower().startswith(".ends"))
        header = lines[starts[0]].split()
        body = lines[starts[0] + 1:end]
        nets = [whole.array_net(env, cell, "g") for cell in range(CELLS)]
        known = {token.lower() for line in body for token in line.split()[1:]}
        missing = [net for net in nets if net.lower() not in known]
        if missing:
            raise SystemExit(f"extracted steer_array has no nets {missing}")
        subckt = [" ".join([".subckt", "steer_array_held", *header[2:], *nets]), *body]
    else:
        ports = "VDD VSS VBP VBC VGREF CAL OUTP OUTN"
        controls = " ".join(f"{signal}{cell}" for signal in ("DP", "DN", "CALEN", "SAMP")
                            for cell in range(CELLS))
        gates = " ".join(f"G{cell}" for cell in range(CELLS))
        subckt = [calloop.open_cell(text), f".subckt steer_array_held {ports} {controls} {gates}"]
        subckt += [f"xc{cell} {ports} DP{cell} DN{cell} CALEN{cell} SAMP{cell} G{cell} G{cell} "
                   f"{calloop.OPEN_CELL}" for cell in range(CELLS)]
    path = env.folder / "steer_array_held.spice"
    path.write_text("\n".join([*subckt, ".ends steer_array_held", ""]))
    return path


def held_circuit(env, controls, outputs=("outp", "outn"), source="25u"):
    """The array with the hold node of every cell in service tied at dc to the spare's, which
    calibrates. The inductors open at the frequencies of interest, so each hold node is left
    to its capacitor there. vtrim lies in the tie of the stepping cell."""
    path = held_array(env)
    gates = "\n+ " + " ".join(f"g{cell}" for cell in range(CELLS))
    ties = [f"vtrim g{STEPPING} gtrim 0", f"lg{STEPPING} gtrim g{SPARE} 1e9"]
    ties += [f"lg{cell} g{cell} g{SPARE} 1e9" for cell in range(SPARE) if cell != STEPPING]
    body = circuit(env, controls, outputs, "steer_array_held", gates, f".include {path.name}",
                   source)
    ties = "\n".join(ties)
    return body + f"""
* hold nodes at the calibrated level
{ties}
"""


def one_cell(env, name, title, output, analysis):
    """dc run of the stepping cell alone into a source at `output` volts, the other cells
    into the load, every hold node at the level that the spare reaches in calibration."""
    body = held_circuit(env, service([STEPPING]), ("swept", "outn"))
    whole.ngspice(env, f"""{title}
{body}
vswept swept 0 {output:g}

.control
{analysis}
set wr_singlescale
set wr_vecnames
wrdata {name}.data i(vswept)
.endc
.end
""", name)
    path = env.folder / f"{name}.data"
    header, data = measure.read_table(path, "v-sweep")
    return data[:, 0], data[:, measure.column(path, header, "i(vswept)")]


def output_current(env):
    """Volts at the output a cell steers into, and that cell's current over its value at 0 V."""
    volts, current = one_cell(env, "output_current", "output current of one cell in service",
                              0, f"dc vswept 0 {SWEEP_STOP} {SWEEP_STEP}")
    if volts[0] != 0 or current[0] < 0.5 * UNIT:
        raise SystemExit(f"cell current at {volts[0]:g} V is {current[0] * 1e6:.2f} uA")
    return volts, current / current[0]


def trim_gain(env):
    """Change of a cell's current in service with its hold node, A/V."""
    volts, current = one_cell(env, "trim_gain", "trim gain of one cell in service",
                              TRIM_OUTPUT, f"dc vtrim {-TRIM_STEP:g} {TRIM_STEP:g} {TRIM_STEP:g}")
    return (current[-1] - current[0]) / (volts[-1] - volts[0])


# coupling of the CAL moves

def coupling_run(env, code, vgref):
    """i_diff of the array at one code through a PRECAL and a PRESET of cell 1's slot."""
    start = COUPLING_SLOT
    previous, calibrating = 0, 1
    # the spare carries bit 0 and then bit 1, both on one side, so the code never moves
    carriers = [SPARE] + list(range(1, code))
    controls = array_deck.Schedule(outp=carriers)
    controls.leave(previous, start - array_deck.SLOT, previous < code)
    controls.calibrate(calibrating, start, calibrating < code)
    for name, events in array_deck.bias_changes(start + array_deck.SLOT).items():
        controls.changes[name].extend(events)

    events = {"precal": at(start, PRECAL_RISE), "preset": at(start, PRESET_EDGE)}
    stop = events["preset"] + PERIOD + 0.5e-9
    body = circuit(env, controls, ("outpa", "outna")) + """
* the array's currents
vsensep outpa outp 0
vsensen outna outn 0
"""
    probes = ["i(vsensep)", "i(vsensen)"]
    name = f"coupling{code}"
    wave = transient(env, name, f"CAL moves at code {code}", body, gate_holds(env, vgref),
                     probes, stop, COUPLING_TMAX, COUPLING_OPTIONS)
    time, (positive, negative) = measure.read_wrdata(wave, probes)
    current = positive - negative

    def settled(moment):
        return np.mean(measure.window(time, current, moment - 0.5e-9, moment - 0.05e-9)[1])

    charges, left = {}, {}
    for event, moment in events.items():
        baseline = settled(moment)
        charges[event] = measure.handover_charge(time, current, moment, moment + PERIOD,
                                                 baseline, 1.0)
        left[event] = measure.sample(time, current, [moment + PERIOD - 0.05e-9])[0] - baseline
    return charges, left, settled(events["preset"]) - settled(events["precal"])


def per_cell(values):
    """(a, b) of values = (2k - 16) a + b at the codes k of COUPLING_CODES."""
    low, high = COUPLING_CODES
    slope = (values[high] - values[low]) / (2 * (high - low))
    return slope, values[low] - (2 * low - SLOT) * slope


def cal_moves(env):
    """Charges of the CAL moves as coupling() gives them, and the shift of i_diff over the
    calibration window (settled before the PRESET against before the PRECAL) as (per cell,
    offset) in amperes."""
    vgref = reference(env)
    runs = {code: coupling_run(env, code, vgref) for code in COUPLING_CODES}
    found = {}
    with open(env.folder / "coupling.txt", "w") as out:
        out.write("code event charge_fC left_at_cycle_end_uA\n")
        for event in ("precal", "preset"):
            found[event] = per_cell({code: run[0][event] for code, run in runs.items()})
            for code, (charges, left, _) in runs.items():
                out.write(f"{code} {event} {charges[event] * 1e15:.4f} {left[event] * 1e6:.4f}\n")
        out.write("code window_shift_uA\n")
        for code, (_, _, shift) in runs.items():
            out.write(f"{code} {shift * 1e6:.4f}\n")
    return found, per_cell({code: run[2] for code, run in runs.items()})


def coupling(env):
    """Charge that each CAL move puts into i_diff, as (per cell, offset) in coulombs for
    "precal" and "preset": at code k the cycle of the move carries (2k - 16) q + q0."""
    return cal_moves(env)[0]


# droop

def droop_slope(env):
    """Rate of change of a held cell's current, A/s, from the drift of its hold node."""
    vgref = reference(env)
    first = at(droop.FIRST_SLOT, SAMPLE_OPEN) + DROOP_SETTLE
    last = first + array_deck.SLOT
    stop = last + PERIOD

    controls = array_deck.Schedule(outp=[0])
    controls.leave(0, droop.FIRST_SLOT, True)
    controls.rotate(range(1, CELLS), droop.FIRST_SLOT + array_deck.SLOT, stop)
    probes = ["i(vsense)", f"v(xarr.{whole.array_net(env, 0, 'g')})"]
    time, (current, gate) = array_deck.simulate(
        env, "droop_slope", "droop slope of a held cell", controls, [vgref] * CELLS, probes,
        stop, droop.TMAX)

    # Every CAL move kicks VGREF and, through the open sampling switch, the held gate, so the
    # two samples sit at the same point of consecutive slots. The cell's current still
    # follows the settling of VBC here, so the slope is taken from the gate.
    held = measure.sample(time, gate, [first, last])
    currents = measure.sample(time, current, [first, last])
    gain = trim_gain(env)
    slope = gain * (held[1] - held[0]) / (last - first)
    with open(env.folder / "droop_slope.txt", "w") as out:
        out.write(f"hold node {held[0]:.8f} V at {first:.4e} s, {held[1]:.8f} V at {last:.4e} s\n"
                  f"trim gain {gain:.6e} A/V\n"
                  f"cell 0 current {currents[0]:.9e} A to {currents[1]:.9e} A\n")
    return slope


# noise

def noise_run(env):
    """rms of i_diff over the band, A, its density at 6 MHz, A/sqrt(Hz), and the load's
    output noise over 4kTR, from .noise with 8 cells on either output."""
    controls = service(range(SLOT // 2))
    # the input noise is referred to the bias current, which needs an ac value for it
    body = held_circuit(env, controls, ("outpa", "outna"), "dc 25u ac 1")
    low, high = NOISE_BAND

    # .noise runs without KLU, which breaks it. A dec sweep ends on its last point below
    # the stop frequency, so the sweep runs past the band and the band is integrated here.
    text = whole.ngspice(env, f"""output noise at mid-scale
{body}
vsensep outpa outp 0
vsensen outna outn 0

.control
op
print v(outp) v(outn) i(vsensep) i(vsensen)
noise v(outp,outn) ib dec {NOISE_POINTS} {low:g} {NOISE_STOP:g} 1
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.data onoise_spectrum
setplot noise2
print all
.endc
.end
""", "noise")
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    needed = ["v(outp)", "v(outn)", "i(vsensep)", "i(vsensen)", "onoise_total"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"noise run printed no {' '.join(missing)}")
    resistance = np.mean([values["v(outp)"] / values["i(vsensep)"],
                          values["v(outn)"] / values["i(vsensen)"]])

    path = env.folder / "noise.data"
    header, data = measure.read_table(path, "frequency")
    frequency, spectrum = data[:, 0], data[:, measure.column(path, header, "onoise_spectrum")]
    if frequency[0] > low or frequency[-1] < high:
        raise SystemExit(f"noise sweep covers {frequency[0]:g} to {frequency[-1]:g} Hz only")

    def integral(start, stop):
        grid = np.geomspace(start, stop, 4000)
        power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(spectrum)))
        return np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))

    swept = np.sqrt(integral(frequency[0], frequency[-1]))
    if abs(swept / values["onoise_total"] - 1) > 0.01:
        raise SystemExit(f"the spectrum integrates to {swept:.4e} V against ngspice's "
                         f"{values['onoise_total']:.4e} V over the sweep")
    total = np.sqrt(integral(low, high))
    density = np.exp(np.interp(np.log(NOISE_POINT), np.log(frequency), np.log(spectrum)))

    # thermal noise of the load, 4kTR a side, over the sweep that ngspice integrated
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    expected = np.sqrt(2 * 4 * BOLTZMANN * kelvin * resistance * (frequency[-1] - frequency[0]))
    load = np.sqrt(sum(value ** 2 for name, value in values.items()
                       if re.fullmatch(r"onoise_total_r\.xl\.[^_]*", name)))
    if load < 0.5 * expected:
        raise SystemExit(f"the load gives {load * 1e6:.3f} uV rms in .noise against "
                         f"{expected * 1e6:.3f} uV from 4kTR, so its resistors make no noise")

    with open(env.folder / "noise.txt", "w") as out:
        out.write(f"load {resistance:.3f} ohm a side\n"
                  f"output {total * 1e6:.4f} uV rms from {low:g} to {high:g} Hz, "
                  f"{density * 1e9:.4f} nV/sqrt(Hz) at {NOISE_POINT:g} Hz\n"
                  f"over the sweep to {frequency[-1]:.4g} Hz: output {swept * 1e6:.4f} uV rms, "
                  f"load {load * 1e6:.4f} uV rms, 4kTR {expected * 1e6:.4f} uV rms\n")
    return total / resistance, density / resistance, load / expected


def noise(env):
    """rms of i_diff from the .noise estimate over the band, A, and its density at 6 MHz,
    A/sqrt(Hz)."""
    rms, density, _ = noise_run(env)
    return rms, density


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    env = whole.Environment()
    figures = {}
    start = cpu()

    codes, fractions = step_tails(env)
    for code, rows in zip(TAIL_LEVELS, fractions):
        for direction, row in zip(("up", "down"), rows):
            figures[f"tail{code}_{direction}_pct"] = 100 * row[0]
            figures[f"tail{code}_{direction}_next_pct"] = 100 * row[1]
    figures["tail_cpu_s"], start = cpu() - start, cpu()

    volts, ratio = output_current(env)
    for level in (0.3, 0.4, 0.5, 0.6):
        figures[f"output_current_{level * 1e3:.0f}mv_pct"] = \
            100 * (np.interp(level, volts, ratio) - 1)
    figures["output_current_cpu_s"], start = cpu() - start, cpu()

    charges, shift = cal_moves(env)
    for event, (cell, offset) in charges.items():
        figures[f"coupling_{event}_cell_fc"] = cell * 1e15
        figures[f"coupling_{event}_offset_fc"] = offset * 1e15
    figures["window_shift_cell_na"] = shift[0] * 1e9
    figures["window_shift_offset_na"] = shift[1] * 1e9
    figures["coupling_cpu_s"], start = cpu() - start, cpu()

    figures["droop_slope_ua_per_s"] = droop_slope(env) * 1e6
    figures["droop_cpu_s"], start = cpu() - start, cpu()

    rms, density, load = noise_run(env)
    figures["noise_rms_na"] = rms * 1e9
    figures["noise_density_pa"] = density * 1e12
    figures["noise_load_ratio"] = load
    figures["noise_cpu_s"] = cpu() - start

    print("noise: an estimate from .noise, since ngspice has no periodic noise analysis "
          "and its devices are silent in transient")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
