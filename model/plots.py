"""Plots of a dac or model bench run: python3 -m model.plots levels|cells|spectrum FILE PNG."""
import argparse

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


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("kind", choices=["levels", "cells", "spectrum"])
    parser.add_argument("data")
    parser.add_argument("png")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot = {"levels": levels, "cells": cells, "spectrum": spectrum}[arguments.kind]
    figure, summary = plot(arguments.data, plt.subplots)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"{summary}, plot in {arguments.png}")


if __name__ == "__main__":
    main()
