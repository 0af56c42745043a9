"""Plots of bench runs.

python3 -m model.plots levels|cells|spectrum|terms|convergence FILE PNG draws one plot, and
python3 -m model.plots datasheet RUN DOC draws the datasheet's plots from the run folders of
one signoff run (RUN/spec/BENCH/CORNER_sample_N), each from its worst corner and sample.
"""
import argparse
import re
from pathlib import Path

import numpy as np

from model import measure, modulator

SAMPLE_RATE = 400e6


def levels(path, axes_of):
    levels = np.loadtxt(path)
    if levels.shape != (measure.CODES,):
        raise SystemExit(f"{path}: expected {measure.CODES} levels")
    codes = np.arange(measure.CODES)
    error = (levels - measure.line(levels, codes)) / measure.lsb(levels)

    figure, (top, bottom) = axes_of(2, 1, figsize=(5, 4.5), sharex=True)
    top.plot(codes, levels * 1e3, "o-")
    top.set_ylabel("settled output (mV)")
    bottom.stem(codes, error)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    return figure, f"INL {np.max(np.abs(error)):.4f} LSB"


def cells(path, axes_of):
    errors = np.loadtxt(path)
    if errors.shape != (17, 2):
        raise SystemExit(f"{path}: expected 17 cells of raw and calibrated errors")
    numbers = np.arange(17)

    figure, axis = axes_of(figsize=(5, 3))
    axis.plot(numbers, errors[:, 0], "o", label="before calibration")
    axis.plot(numbers, errors[:, 1], "s", label="after calibration")
    axis.axhline(0.2, color="gray", linewidth=0.8)
    axis.axhline(-0.2, color="gray", linewidth=0.8)
    axis.set_xlabel("cell (16 is the spare)")
    axis.set_ylabel("cell error (% of unit)")
    axis.legend(fontsize=8)
    return figure, (f"worst cell error {np.nanmax(np.abs(errors[:, 0])):.3f} % before, "
                    f"{np.max(np.abs(errors[:, 1])):.3f} % after calibration")


def spectrum(path, axes_of):
    samples = np.load(path)
    sndr, sfdr = modulator.in_band(samples)
    power = modulator.spectrum(samples)
    lobe = modulator.LOBE
    tone = power[modulator.TONE_BIN - lobe:modulator.TONE_BIN + lobe + 1].sum()
    frequency = np.arange(len(power)) / modulator.RECORD * SAMPLE_RATE
    relative = 10 * np.log10(power / tone + 1e-30)

    # the largest spur, summed over a main lobe as in the SFDR
    rest = power[:modulator.BAND_BINS + 1].copy()
    rest[:lobe + 1] = 0
    rest[modulator.TONE_BIN - lobe:modulator.TONE_BIN + lobe + 1] = 0
    spur = int(np.argmax(np.convolve(rest, np.ones(2 * lobe + 1), mode="same")))

    figure, axis = axes_of(figsize=(6, 3.5))
    axis.plot(frequency / 1e6, relative, linewidth=0.5)
    edge = modulator.BAND_BINS / modulator.RECORD * SAMPLE_RATE / 1e6
    axis.axvline(edge, color="gray", linestyle="--", linewidth=0.8)
    axis.hlines(-sfdr, frequency[1] / 1e6, edge, color="tab:red", linewidth=0.8)
    axis.plot(frequency[spur] / 1e6, relative[spur], "v", color="tab:red")
    axis.set_xscale("log")
    axis.set_xlim(frequency[1] / 1e6, SAMPLE_RATE / 2e6)
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power relative to tone (dB)")
    axis.set_title(f"in band to 25 MHz: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc", fontsize=9)
    return figure, f"SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dBc"


TERMS = ["static", "droop", "ktc", "compliance", "tail", "handover", "coupling", "noise"]


def figures(path):
    """name = number lines of a bench's log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def terms(path, axes_of):
    found = figures(path)
    missing = [term for term in TERMS if f"sndr_{term}_db" not in found]
    if missing or "sndr_db" not in found or "ideal_sqnr_db" not in found:
        raise SystemExit(f"{path}: no SNDR for {', '.join(missing) or 'the whole model'}")
    values = [found[f"sndr_{term}_db"] for term in TERMS]

    figure, axis = axes_of(figsize=(5, 3))
    axis.barh(TERMS + ["all"], values + [found["sndr_db"]], color="tab:blue")
    axis.axvline(found["ideal_sqnr_db"], color="gray", linestyle="--", linewidth=0.8)
    # the specification's limit
    axis.axvline(50, color="tab:red", linewidth=0.8)
    axis.set_xlim(45, 75)
    axis.invert_yaxis()
    axis.set_xlabel("in-band SNDR with this term alone (dB)")
    return figure, f"SNDR {found['sndr_db']:.2f} dB with every term"


START = {"vdd": "supply ramp, hold node at VDD", "vss": "bias running, hold node at VSS"}


def convergence(path, axes_of):
    runs = {}
    for line in Path(path).read_text().splitlines():
        rail, _, values = line.partition(": ")
        runs[rail] = np.array([float(value) for value in values.split(":")[1].split()])
    if set(runs) != {"vdd", "vss"}:
        raise SystemExit(f"{path}: expected the start-ups from vdd and vss")

    figure, axis = axes_of(figsize=(5, 3))
    for rail, currents in runs.items():
        refreshes = np.arange(1, len(currents))
        error = 100 * np.abs(currents[:-1] - currents[-1]) / currents[-1]
        axis.semilogy(refreshes, np.maximum(error, 1e-5), "o-", label=START[rail])
    # the start-up bench's tolerance, 0.2 % of the unit current
    axis.axhline(0.2, color="gray", linewidth=0.8)
    axis.set_xticks(refreshes)
    axis.set_xlabel(f"refresh after the start (against refresh {len(currents)})")
    axis.set_ylabel("|cell current - final| (%)")
    axis.legend(fontsize=8)
    first = max(abs(currents[0] - currents[-1]) / currents[-1] for currents in runs.values())
    return figure, f"first refresh within {100 * first:.3f} % of the final current"


def worst(run, bench, figure, pick):
    """The run folder of a bench whose figure is the worst, with its value."""
    found = []
    for log in sorted(Path(run, "spec", bench).glob("*/command.log")):
        values = figures(log)
        if figure in values:
            found.append((values[figure], log.parent))
    if not found:
        raise SystemExit(f"{run}: no {bench} run printed {figure}")
    return pick(found, key=lambda item: item[0])


def save(plot, data, png, plt):
    figure, summary = plot(data, plt.subplots)
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)
    print(f"{summary}, plot in {png}")


def datasheet(run, doc, plt):
    doc = Path(doc)
    _, model = worst(run, "model", "sndr_db", min)
    _, dac = worst(run, "dac", "inl_lsb", max)
    _, cells_run = worst(run, "dac", "cal_error_pct", max)
    print(f"worst runs: {model.name} (model), {dac.name} (dac, INL), "
          f"{cells_run.name} (dac, cell error)")
    save(spectrum, model / "spectrum.npy", doc / "spectrum.png", plt)
    save(terms, model / "command.log", doc / "terms.png", plt)
    save(levels, dac / "levels.txt", doc / "dac_levels.png", plt)
    save(cells, cells_run / "cell_errors.txt", doc / "cell_errors.png", plt)
    save(convergence, Path(run, "spec", "startup", "tt", "startup.txt"),
         doc / "convergence.png", plt)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("kind", choices=["levels", "cells", "spectrum", "terms", "convergence",
                                         "datasheet"])
    parser.add_argument("data")
    parser.add_argument("png")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if arguments.kind == "datasheet":
        datasheet(arguments.data, arguments.png, plt)
        return
    plot = {"levels": levels, "cells": cells, "spectrum": spectrum, "terms": terms,
            "convergence": convergence}[arguments.kind]
    save(plot, arguments.data, arguments.png, plt)


if __name__ == "__main__":
    main()
