import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
ORFS = WORK / "orfs"
DESIGN = "sky130hd/steer_seq/base"
SETUP_CORNERS = ["ss_n40C_1v60", "ss_100C_1v60"]
HOLD_CORNERS = ["ff_n40C_1v95", "ff_100C_1v95"]
THERM_MAX_DELAY = 1.0


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        fail(f"{command[0]} failed, see {log}")
    return log.read_text()


def period():
    match = re.search(r"create_clock -name clk -period (\S+)", (FLOW / "steer_seq.sdc").read_text())
    if not match:
        fail("no clock period in the SDC")
    return float(match.group(1))


def boundary():
    table = {}
    for corner, fields in re.findall(r"set boundary\((\S+)\) \{([^}]*)\}", (FLOW / "boundary_delays.tcl").read_text()):
        values = fields.split()
        table[corner] = {values[i]: float(values[i + 1]) for i in range(0, len(values), 2)}
    return table


def route():
    shutil.rmtree(ORFS, ignore_errors=True)
    ORFS.mkdir(parents=True)
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={ORFS}", "NUM_CORES=1"]
    run(command, WORK / "orfs.log")
    results = ORFS / "results" / DESIGN
    for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")
    return results


def time_corner(corner, results):
    reports = WORK / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, STEER_CORNER=corner, STEER_RESULTS=str(results), STEER_REPORTS=str(reports),
               STEER_SDC=str(FLOW / "steer_seq.sdc"), STEER_FLOW_DIR=str(FLOW))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
              reports / "timing.log", env)
    slacks = {}
    for name in ["setup", "hold", "therm_setup", "therm_hold"]:
        match = re.search(rf"^steer {corner} {name} (\S+)$", log, re.M)
        if not match or match.group(1) == "none":
            fail(f"no {name} slack at {corner}")
        slacks[name] = float(match.group(1))
    return slacks


def route_drc():
    report = ORFS / "reports" / DESIGN / "5_route_drc.rpt"
    if not report.is_file():
        fail("no routing DRC report")
    return len(re.findall(r"violation type", report.read_text()))


def antenna(results):
    env = dict(os.environ, STEER_RESULTS=str(results))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "antenna.tcl")],
              WORK / "antenna.log", env)
    match = re.search(r"Found (\d+) net violations", log)
    if not match:
        fail("no antenna count")
    return int(match.group(1))


def main():
    results = route()
    table = boundary()
    slacks = {corner: time_corner(corner, results) for corner in SETUP_CORNERS + HOLD_CORNERS}
    violations = route_drc() + antenna(results)

    print(f"period_ns = {period():g}")
    print(f"setup_slack_ns = {min(slacks[c]['setup'] for c in SETUP_CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[c]['hold'] for c in HOLD_CORNERS):.3f}")
    print(f"violations = {violations}")
    for corner in SETUP_CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.3f}")
    for corner in HOLD_CORNERS:
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.3f}")

    # window of THERM after CLK, latest change from setup, earliest from hold
    latest = THERM_MAX_DELAY + min(slacks[c]["therm_setup"] for c in SETUP_CORNERS)
    earliest = max(table[c]["therm_launch_min"] - slacks[c]["therm_hold"] for c in HOLD_CORNERS)
    print(f"therm_latest_ns = {latest:.3f}")
    print(f"therm_earliest_ns = {earliest:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
