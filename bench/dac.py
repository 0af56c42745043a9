#!/usr/bin/env python3
import numpy as np

import whole
from whole import CELLS, SETTLED, SLOT, UNIT
from model import measure, streams

SETTLE_CYCLES = 12
RAMP_HOLD = 2
WINDOW = range(3, 14)
HANDOVER = (14, 15, 0, 1, 2)
TAIL = 6
LEVELS_SEED = 1
LEVELS_PER_CODE = 8


def plan():
    """Codes by clock edge at the drivers, and where each measurement sits."""
    codes = [0] * SETTLE_CYCLES
    ramp = []
    for code in range(CELLS):
        start = len(codes)
        codes += [code] * RAMP_HOLD
        ramp.append([start + RAMP_HOLD - 2, start + RAMP_HOLD - 1])

    release = len(codes)
    slot0 = release + whole.RELEASE_TO_SLOT0
    codes += [CELLS - 1] * (slot0 - len(codes))

    # each cell is measured in the slot after its first calibration
    toggles = []
    handovers = []
    for slot in range(CELLS + 1):
        first = slot0 + slot * SLOT
        cell = (slot - 1) % CELLS
        bit = 0 if cell == CELLS - 1 else cell
        slot_codes = [bit + 1 if slot else 8] * SLOT
        if slot:
            for cycle in WINDOW:
                slot_codes[cycle] = bit + 1 if cycle % 2 else bit
            toggles.append((cell, first, bit, bit + 1))
        codes += slot_codes
        handovers.append([first + cycle if cycle >= 14 else first + SLOT + cycle
                          for cycle in HANDOVER])

    # one code is held across every boundary so that its glitch stands alone
    for edges in handovers:
        for edge in edges:
            if edge < len(codes):
                codes[edge] = codes[edges[0]]
    handovers = handovers[:-1]

    uniform_start = len(codes)
    uniform = [int(code) for code in streams.levels_stream(LEVELS_SEED, LEVELS_PER_CODE)]
    codes += uniform + [0] * TAIL
    return {
        "codes": codes,
        "ramp": ramp,
        "release": release,
        "slot0": slot0,
        "toggles": toggles,
        "handovers": handovers,
        "uniform": (uniform_start, len(uniform)),
    }


def figures(wave, steps, vdd):
    time, (outp, outn, clock, samp0) = measure.read_wrdata(
        wave, ["v(outp)", "v(outn)", "v(xtop.clkd)", "v(samp0)"])
    diff = outp - outn
    count = len(steps["codes"]) - 1
    edges = measure.crossings(time, clock, vdd / 2)
    if len(edges) < count:
        raise SystemExit(f"found {len(edges)} driver clock edges, the stream needs {count}")

    # the sequencer must be where the stream expects it
    sampling = measure.crossings(time, samp0, vdd / 2)
    expected = edges[steps["slot0"] + 2]
    if not len(sampling) or abs(sampling[0] - expected) > 1e-9:
        raise SystemExit(f"cell 0 does not start sampling at {expected:.4e} s")

    settled = measure.sample(time, diff, edges[:count] + SETTLED)
    codes = np.array(steps["codes"][:count])

    ramp = [settled[edges_of].mean() for edges_of in steps["ramp"]]
    raw = np.diff(ramp)[:CELLS - 1]

    calibrated = np.zeros(CELLS)
    for cell, first, low, high in steps["toggles"]:
        window = np.array([first + cycle for cycle in WINDOW])
        values, held = settled[window], codes[window]
        calibrated[cell] = values[held == high].mean() - values[held == low].mean()

    start, length = steps["uniform"]
    stream_codes = codes[start:start + length]
    stream = settled[start:start + length]
    levels = measure.levels(stream_codes, stream)
    lsb = measure.lsb(levels)

    resistance = lsb / (2 * UNIT)
    charges = []
    for held in steps["handovers"]:
        charges.append(measure.handover_charge(
            time, diff, edges[held[0]], edges[held[-1]] + SETTLED,
            settled[held].mean(), resistance))

    np.savetxt(wave.with_name("levels.txt"), levels, header="level of codes 0 to 16, V")
    return {
        "raw_error_pct": measure.worst_cell_error(raw),
        "cal_error_pct": measure.worst_cell_error(calibrated),
        "inl_lsb": measure.inl(levels),
        "worst_sample_lsb": measure.worst_sample(stream_codes, stream, levels),
        "handover_charge_fc": np.max(np.abs(charges)) * 1e15,
        "lsb_mv": lsb * 1e3,
        "output_max_v": max(outp.max(), outn.max()),
    }


SERVICE = [("xs.xmain", "pfet_01v8"), ("xs.xcasc", "pfet_01v8_lvt"), ("xs.xsp", "pfet_01v8_lvt")]
CALIBRATION = [("xc.xmain", "pfet_01v8"), ("xc.xcasc", "pfet_01v8_lvt"),
               ("xb.xsk1", "nfet_01v8"), ("xb.xsk2", "nfet_01v8")]


def margins(env, output):
    """Saturation margins of one cell in service and one under calibration."""
    devices = SERVICE + CALIBRATION + [("xs.xtrim", "pfet_01v8_lvt"), ("xc.xtrim", "pfet_01v8_lvt")]
    lines = []
    for device, model in devices:
        name = device.replace(".", "_")
        path = f"@m.{device}.msky130_fd_pr__{model}"
        lines.append(f"let {name} = abs({path}[vds]) - abs({path}[vdsat])")
        lines.append(f"let {name}_end = {name}[length({name}) - 1]")
        lines.append(f'echo "margin {device} $&{name}_end"')
    saves = " ".join(f"@m.{device}.msky130_fd_pr__{model}[{key}]"
                     for device, model in devices for key in ("vds", "vdsat"))
    body = "\n".join(lines)
    text = whole.ngspice(env, f"""saturation margins
.include {env.header}
.include {env.netlist}
vdd vdd 0 {{vdd}}
ib ibias 0 25u
xb vdd 0 ibias vbc vgref cal 0 steer_bias
* calibrated first, then in service with its output at the highest level of the run
xs vdd 0 ibias vbc vgref cal o1 o2 dps vdd cals samps steer_cell
vdps dps 0 pwl(0 {{vdd}} 60n {{vdd}} 60.05n 0)
vcals cals 0 pwl(0 {{vdd}} 62n {{vdd}} 62.05n 0)
vsamps samps 0 pwl(0 {{vdd}} 50n {{vdd}} 50.05n 0)
vo1 o1 0 {output:.4f}
vo2 o2 0 0
* under calibration from 60 ns
xc vdd 0 ibias vbc vgref cal o3 o3 vdd vdd calc sampc steer_cell
vcalc calc 0 pwl(0 0 60n 0 60.05n {{vdd}})
vsampc sampc 0 pwl(0 0 64n 0 64.05n {{vdd}})
vo3 o3 0 0
.ic v(xs.g)={{vdd/2}} v(xc.g)={{vdd/2}}
.control
save all {saves}
tran 0.1n 150n
{body}
.endc
.end
""", "margins")
    found = {}
    for line in text.splitlines():
        if line.startswith("margin "):
            _, device, value = line.split()
            found[device] = float(value)
    if len(found) != len(devices):
        raise SystemExit("saturation margin run did not report every device")
    (env.folder / "margins.txt").write_text(
        "".join(f"{device} {value * 1e3:.1f} mV\n" for device, value in found.items()))
    return (min(found[device] for device, _ in SERVICE),
            min(found[device] for device, _ in CALIBRATION))


def main():
    env = whole.Environment()
    steps = plan()
    wave = whole.whole_circuit(env, steps["codes"], steps["release"],
                               ["v(outp)", "v(outn)", "v(xtop.clkd)", "v(samp0)"], "dac")
    results = figures(wave, steps, env.vdd)
    service, calibration = margins(env, results.pop("output_max_v"))
    results["sat_margin_service_mv"] = service * 1e3
    results["sat_margin_cal_mv"] = calibration * 1e3
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    whole.print_cpu()


if __name__ == "__main__":
    main()
