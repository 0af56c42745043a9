import math

import numpy as np

LEVELS = 17
TOP = LEVELS - 1
OSR = 8
RECORD = 2**15
BAND_BINS = RECORD // (2 * OSR)
TONE_BIN = 513
ERROR_CLAMP = 4.0

# ntf(z) = (1 - z^-1)(1 - 1.875 z^-1 + z^-2), fed back through h = 1 - ntf
NTF = np.array([1.0, -2.875, 2.875, -1.0])
FEEDBACK = -NTF[1:]

# blackman main lobe, in bins either side of a line
LOBE = 3


def tone(n_samples, bin, dbfs):
    amplitude = TOP / 2 * 10 ** (dbfs / 20)
    n = np.arange(n_samples)
    return TOP / 2 + amplitude * np.sin(2 * np.pi * bin * n / n_samples)


def loop(x):
    codes = np.empty(len(x), dtype=int)
    internal = np.empty(len(x))
    errors = [0.0, 0.0, 0.0]
    for n, value in enumerate(x):
        y = value - (FEEDBACK[0] * errors[0] + FEEDBACK[1] * errors[1]
                     + FEEDBACK[2] * errors[2])
        code = min(max(math.floor(y + 0.5), 0), TOP)

        # the whole error of the limited code is fed back, clamped so that
        # the loop forgets an overload instead of winding up on it
        error = min(max(code - y, -ERROR_CLAMP), ERROR_CLAMP)
        errors = [error, errors[0], errors[1]]

        codes[n] = code
        internal[n] = y
    return codes, internal


def modulate(x):
    return loop(x)[0]


def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) != RECORD:
        raise ValueError(f"spectrum needs {RECORD} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("spectrum record holds a non-finite sample")

    n = np.arange(RECORD)
    window = (0.42 - 0.5 * np.cos(2 * np.pi * n / RECORD)
              + 0.08 * np.cos(4 * np.pi * n / RECORD))
    return np.abs(np.fft.rfft(samples * window)) ** 2


def in_band(samples, tone_bin=TONE_BIN):
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= BAND_BINS):
        raise ValueError(f"tone bin {tone_bin} is not clear of dc inside the band")
    power = spectrum(samples)[:BAND_BINS + 1]

    # the tone is taken as its whole main lobe. bins 0 to 3 hold the
    # mid-scale offset spread by the window and count as neither signal nor noise
    tone_bins = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal = power[tone_bins].sum()
    rest = power.copy()
    rest[:LOBE + 1] = 0.0
    rest[tone_bins] = 0.0
    noise = rest.sum()

    # a spur is summed over a main lobe too, so a harmonic compares like the tone
    spur = np.convolve(rest, np.ones(2 * LOBE + 1), mode="same").max()

    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / spur)
    return sndr, sfdr


def plot_spectrum(samples, path, tone_bin=TONE_BIN):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum(samples)
    peak = power[tone_bin - LOBE:tone_bin + LOBE + 1].sum()
    frequency = np.arange(len(power)) / RECORD
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.plot(frequency, 10 * np.log10(power / peak + 1e-30), linewidth=0.5)
    axes.axvline(BAND_BINS / RECORD, color="grey", linestyle="--")
    axes.set_xscale("log")
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power relative to tone (dB)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
