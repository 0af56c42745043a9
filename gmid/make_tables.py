#!/usr/bin/env python3
# generates gmid/gmid.csv by running gmid/gmid.spice at the tt, ss_cold and ff_hot corners

import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECK = HERE / "gmid.spice"
TABLE = HERE / "gmid.csv"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

CORNERS = [("tt", "tt", 27, 1.8), ("ss_cold", "ss", -40, 1.62), ("ff_hot", "ff", 85, 1.98)]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {lib}/continuous/parameters_fet_{process}.spice
.include {lib}/continuous/parameters_res_nom.spice
.include {lib}/continuous/parameters_cap_nom.spice
.include {lib}/continuous/models_global.spice
.include {lib}/continuous/models_fet.spice
.include {lib}/corners/{process}.spice
.include {lib}/corners/{process}/specialized_cells.spice
.include {lib}/rescap/res_typical__cap_typical.spice
.temp {temp}
.param vdd={vdd}
"""

PARAMETERS = ["id", "gm", "gds", "vdsat", "vth", "cgg"]
SUMMARY = [("pfet_01v8", 1.0), ("pfet_01v8_lvt", 0.5), ("nfet_01v8", 1.0)]


def instances(deck):
    levels = {}
    for node, value in re.findall(r"^v\w+ (\w+) 0 (\S+)$", deck, re.M):
        levels[node] = abs(float(value))
    found = []
    pattern = r"^(x\w+) (\w+) \w+ 0 0 sky130_fd_pr__(\w+) .*\bl=([\d.]+)"
    for name, drain, model, length in re.findall(pattern, deck, re.M):
        found.append((name, model, float(length), levels[drain]))
    return found


def read_raw(path):
    names, values = [], []
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    for line in lines[start:start + count]:
        label = line.split()[1]
        names.append(re.sub(r"^[iv]\((.*)\)$", r"\1", label))
    numbers = []
    for line in lines[lines.index("Values:") + 1:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    for k in range(0, len(numbers), count):
        values.append(dict(zip(names, numbers[k:k + count])))
    return values


def run_corner(process, temp, vdd):
    lib = f"{PDK_ROOT}/sky130A/libs.tech/combined"
    with tempfile.TemporaryDirectory(prefix="gmid.") as work:
        work = Path(work)
        shutil.copy(DECK, work / "gmid.spice")
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "corner.spice").write_text(HEADER.format(lib=lib, process=process, temp=temp, vdd=vdd))
        result = subprocess.run(["ngspice", "-b", "gmid.spice"], cwd=work, capture_output=True, text=True)
        raw = work / "gmid.raw"
        if result.returncode != 0 or not raw.exists():
            sys.exit(f"ngspice failed at {process}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return read_raw(raw)


def rows_of(corner, points, devices, width=10.0):
    rows = []
    for name, model, length, vds in devices:
        inner = f"@m.{name}.msky130_fd_pr__{model}"
        for point in points:
            value = {p: abs(point[f"{inner}[{p}]"]) for p in PARAMETERS}
            current = value["id"]
            rows.append({
                "device": model,
                "corner": corner,
                "l_um": length,
                "vds": vds,
                "vgs": round(point["v-sweep"], 4),
                "id_per_w_ua_um": current / width * 1e6,
                "gm_id": value["gm"] / current,
                "gds_id": value["gds"] / current,
                "vdsat": value["vdsat"],
                "vth": value["vth"],
                "ft_ghz": value["gm"] / (2 * math.pi * value["cgg"]) / 1e9,
                "intrinsic_gain": value["gm"] / value["gds"],
            })
    return rows


def crossing(curve, target):
    for low, high in zip(curve, curve[1:]):
        if (low["gm_id"] - target) * (high["gm_id"] - target) <= 0 and low["gm_id"] != high["gm_id"]:
            k = (target - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
            return {key: low[key] + k * (high[key] - low[key]) for key in ("vgs", "id_per_w_ua_um", "vth")}
    return None


def summary(rows):
    print("device          corner    L    vds  | gm/ID  8: vgs  id/W  | gm/ID 12: vgs  id/W  | gm/ID 16: vgs  id/W  | vth")
    for model, length in SUMMARY:
        for corner, *_ in CORNERS:
            curve = [r for r in rows if r["device"] == model and r["corner"] == corner
                     and r["l_um"] == length and r["vds"] == 0.4]
            cells = []
            for target in (8, 12, 16):
                point = crossing(curve, target)
                cells.append(f"{point['vgs']:.3f} {point['id_per_w_ua_um']:6.2f}" if point else "   -       -  ")
            middle = crossing(curve, 12) or curve[len(curve) // 2]
            print(f"{model:15s} {corner:8s} {length:4.2f} 0.40 | " + " | ".join(f"        {c}" for c in cells)
                  + f" | {middle['vth']:.3f}")
    print("vgs and vth in V, id/W in uA/um, vth at gm/ID = 12")


def main():
    devices = instances(DECK.read_text())
    rows = []
    for corner, process, temp, vdd in CORNERS:
        rows += rows_of(corner, run_corner(process, temp, vdd), devices)

    columns = list(rows[0])
    with TABLE.open("w", newline="") as handle:
        handle.write("# generated by gmid/make_tables.py from gmid/gmid.spice\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[c] if isinstance(row[c], str) else f"{row[c]:.4g}" for c in columns])

    summary(rows)


if __name__ == "__main__":
    main()
