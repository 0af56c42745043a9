import argparse

import numpy as np

from model import measure


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_levels")
    parser.add_argument("levels")
    parser.add_argument("png")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    levels = np.loadtxt(arguments.levels)
    if levels.shape != (measure.CODES,):
        raise SystemExit(f"{arguments.levels}: expected {measure.CODES} levels")
    codes = np.arange(measure.CODES)
    error = (levels - measure.line(levels, codes)) / measure.lsb(levels)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    top.plot(codes, levels * 1e3, "o-")
    top.set_ylabel("settled output (mV)")
    bottom.stem(codes, error)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    figure.tight_layout()
    figure.savefig(arguments.png, dpi=80)
    print(f"INL {np.max(np.abs(error)):.4f} LSB, plot in {arguments.png}")


if __name__ == "__main__":
    main()
