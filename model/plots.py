"""Plots of a dac bench run: python3 -m model.plots levels|cells FILE PNG."""
import argparse

import numpy as np

from model import measure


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


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("kind", choices=["levels", "cells"])
    parser.add_argument("data")
    parser.add_argument("png")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot = {"levels": levels, "cells": cells}[arguments.kind]
    figure, summary = plot(arguments.data, plt.subplots)
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"{summary}, plot in {arguments.png}")


if __name__ == "__main__":
    main()
