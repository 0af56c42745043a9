import argparse
from pathlib import Path

import numpy as np

from model import modulator

BITS = 16
SEED = 1
SLOTS = 17
SLOT_CYCLES = 16
POWER_CYCLES = 100


def levels_stream(seed=SEED, per_code=SLOTS * SLOT_CYCLES // modulator.LEVELS):
    # a drawn stream can miss a code, so the stream holds exactly per_code of each
    codes = np.repeat(np.arange(modulator.LEVELS), per_code)
    return np.random.default_rng(seed).permutation(codes)


def tone_stream():
    x = modulator.tone(modulator.RECORD, modulator.TONE_BIN, -3)
    return modulator.modulate(x)


def write_codes(path, codes):
    Path(path).write_text("".join(f"{int(code)}\n" for code in codes))


def read_codes(path):
    return np.array([int(line) for line in Path(path).read_text().split()])


def write_dsource(path, codes, t_start, period, offset):
    lines = []
    for k, code in enumerate(codes):
        code = int(code)
        if not 0 <= code <= BITS:
            raise ValueError(f"code {code} at cycle {k} is outside 0 to {BITS}")
        states = ["1s"] * code + ["0s"] * (BITS - code)
        time = t_start + k * period + offset
        lines.append(f"{time:.12e} " + " ".join(states) + "\n")
    Path(path).write_text("".join(lines))


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.streams")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--period", type=float, default=2.5e-9)
    parser.add_argument("--offset", type=float, default=0.25e-9)
    arguments = parser.parse_args()

    tone = tone_stream()
    streams = {
        "levels": levels_stream(),
        "tone": tone,
        "power": tone[:POWER_CYCLES],
    }

    arguments.outdir.mkdir(parents=True, exist_ok=True)
    for name, codes in streams.items():
        write_codes(arguments.outdir / f"{name}.codes", codes)
        write_dsource(arguments.outdir / f"{name}.dsource", codes,
                      arguments.start, arguments.period, arguments.offset)
        print(f"{name}: {len(codes)} codes")


if __name__ == "__main__":
    main()
