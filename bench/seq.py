#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "steer_seq.sv"
BENCH = ROOT / "tests" / "seq" / "steer_seq_tb.sv"
RESET = ROOT / "tests" / "seq" / "steer_seq_reset_tb.sv"

RULES = ("model_sel", "model_off", "model_calen", "model_samp", "model_preset", "model_precal",
         "cal_count", "current_path", "preset_cal", "samp_before_preset", "precal_before_samp",
         "carried_count", "reset_path")
# the current path at an asynchronous assertion is printed on its own, see parse_bench
APART = ("reset_path",)
# three refreshes after the last release, and the resets before them
LEAST_CYCLES = 3 * 17 * 16
LEAST_RESETS = 2

# running is the asynchronous reset of the output registers and, by design, the data of
# registered one edge later
LINT_WAIVED = ("SYNCASYNCNET",)


class BenchError(Exception):
    pass


def single(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one {what} line, found {len(found)}")
    return found[0]


def parse_bench(text):
    """Failed checks of the self-checking bench, after checking that every rule ran."""
    rules = {}
    for name, checked, failed in re.findall(r"^RULE (\w+) checked (\d+) failed (\d+)$", text,
                                            re.MULTILINE):
        if name in rules:
            raise BenchError(f"rule {name} reported twice")
        rules[name] = (int(checked), int(failed))
    missing = [name for name in RULES if name not in rules]
    if missing:
        raise BenchError(f"rules missing: {', '.join(missing)}")
    unknown = [name for name in rules if name not in RULES]
    if unknown:
        raise BenchError(f"unknown rules: {', '.join(unknown)}")
    idle = [name for name, (checked, _) in rules.items() if checked == 0]
    if idle:
        raise BenchError(f"rules never checked: {', '.join(idle)}")

    cycles, resets = single(r"^CYCLES (\d+) RESETS (\d+)$", text, "CYCLES")
    if int(cycles) < LEAST_CYCLES or int(resets) < LEAST_RESETS:
        raise BenchError(f"run too short: {cycles} cycles, {resets} resets")

    failures = int(single(r"^FAILURES (\d+)$", text, "FAILURES"))
    if failures != sum(failed for name, (_, failed) in rules.items() if name not in APART):
        raise BenchError("FAILURES differs from the sum of the rules")
    return failures, rules


def parse_reset(text):
    """Unknown output bits counted by the reset test."""
    samples = int(single(r"^SAMPLES (\d+)$", text, "SAMPLES"))
    if samples == 0:
        raise BenchError("the reset test took no sample")
    return int(single(r"^UNKNOWN_BITS (\d+)$", text, "UNKNOWN_BITS"))


def parse_lint(text, returncode):
    """Warnings and errors that Verilator reports on the RTL."""
    found = len(re.findall(r"^%(Warning|Error)", text, re.MULTILINE))
    if returncode != 0 and found == 0:
        raise BenchError(f"verilator exited with {returncode} and reported nothing")
    return found


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    compiled = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
                   + [str(source) for source in sources], folder, f"{top}.compile.log")
    if compiled.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{compiled.stdout}{compiled.stderr}")
    simulated = run(["vvp", "-n", str(image)], folder, f"{top}.log")
    if simulated.returncode != 0:
        raise BenchError(f"{top} exited with {simulated.returncode}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise BenchError(f"{top} did not reach its end")
    return simulated.stdout


def main():
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    bench_failures, rules = parse_bench(simulate("steer_seq_tb", [BENCH, RTL], folder))
    unknown = parse_reset(simulate("steer_seq_reset_tb", [RESET, RTL], folder))

    lint = run(["verilator", "--lint-only", "-Wall"]
               + [f"-Wno-{warning}" for warning in LINT_WAIVED] + [str(RTL)], folder, "lint.log")
    lint_failures = parse_lint(lint.stdout + lint.stderr, lint.returncode)

    for name, (checked, failed) in rules.items():
        print(f"rule {name}: {failed} failed of {checked}", file=sys.stderr)
    print(f"lint: {lint_failures} warnings", file=sys.stderr)
    print(f"failures = {bench_failures + lint_failures}")
    print(f"unknown_outputs = {unknown}")
    # RST_N clears CALEN at once while the drivers keep OFF until their next edge, so the
    # cell under calibration can lose its current path for part of a cycle
    print(f"reset_path_gaps = {rules['reset_path'][1]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq: {error}", file=sys.stderr)
        sys.exit(1)
