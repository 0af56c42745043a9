import re

import numpy as np

CODES = 17
TOP = CODES - 1


def read_table(path, scale):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in rows[0]]
    if header[0] != scale:
        raise ValueError(f"{path}: first line is not a vector header starting with {scale} "
                         "(set wr_singlescale and wr_vecnames)")
    body = rows[1:]
    if len(body) < 2:
        raise ValueError(f"{path}: {len(body)} data rows, need at least 2")

    for number, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} columns, "
                             f"header has {len(header)}")
    try:
        data = np.array(body, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric entry ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite entry")

    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {scale} does not increase")
    return header, data


def column(path, header, name):
    if name.lower() not in header[1:]:
        raise ValueError(f"{path}: no vector {name} in {' '.join(header)}")
    return header.index(name.lower())


def read_wrdata(path, names):
    header, data = read_table(path, "time")
    return data[:, 0], [data[:, column(path, header, name)] for name in names]


def read_ac(path, names):
    """Frequency and complex vectors of an ac run, whose wrdata gives each vector two columns."""
    header, data = read_table(path, "frequency")
    vectors = []
    for name in names:
        index = column(path, header, name)
        if header[index + 1:index + 2] != [name.lower()] or header.count(name.lower()) != 2:
            raise ValueError(f"{path}: vector {name} is not complex")
        vectors.append(data[:, index] + 1j * data[:, index + 1])
    return data[:, 0], vectors


def crossings(t, v, level, rising=True):
    before = v[:-1] - level
    after = v[1:] - level
    if rising:
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def printed_values(text, names):
    """Values of `names` from the lines `name = value` that ngspice's print writes."""
    names = [name.lower() for name in names]
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in names or match.group(1).lower() in found:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable value in: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {' '.join(missing)}")
    return found


def settled_after(t, waves, targets, tolerance):
    """Time from which every wave stays within `tolerance` of its target, or None while one
    is still outside at the end of the record."""
    away = np.zeros(len(t), dtype=bool)
    for wave, target in zip(waves, targets, strict=True):
        away |= np.abs(wave - target) > tolerance
    if away[-1]:
        return None
    return t[np.flatnonzero(away)[-1] + 1] if away.any() else t[0]


def numbered_edges(found, start, period, count):
    """Edges 0 to count - 1 of a clock from `start`, each at the crossing that follows it
    within one period; an edge that gave no crossing is nan."""
    number = np.floor((np.asarray(found) - start) / period).astype(int)
    if len(number) < 2 or np.any(np.diff(number) != 1) or number[-1] < count - 1:
        raise ValueError(f"edges numbered {number[:1]} to {number[-1:]} do not run on, "
                         f"one a period, to {count - 1}")
    edges = np.full(count, np.nan)
    inside = (number >= 0) & (number < count)
    edges[number[inside]] = np.asarray(found)[inside]
    return edges


def sample(t, v, times):
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sample time outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, v)


def step_across(t, v, t_event, before, after):
    """Change of v from `before` ahead of an event to `after` behind it."""
    if not (t[0] <= t_event - before and t_event + after <= t[-1]):
        raise ValueError(f"event at {t_event:g} s is too near the end of the record")
    start, end = np.interp([t_event - before, t_event + after], t, v)
    return end - start


def levels(codes, samples, minimum=8):
    codes = np.asarray(codes)
    samples = np.asarray(samples, dtype=float)
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"codes must be integers, got {codes.dtype}")
    if len(codes) != len(samples):
        raise ValueError(f"{len(codes)} codes against {len(samples)} samples")
    if np.any((codes < 0) | (codes > TOP)):
        raise ValueError(f"code outside 0 to {TOP}")

    counts = np.bincount(codes, minlength=CODES)
    short = np.flatnonzero(counts < minimum)
    if short.size:
        raise ValueError(f"codes {short.tolist()} have fewer than {minimum} samples "
                         f"(counts {counts[short].tolist()})")
    return np.array([samples[codes == code].mean() for code in range(CODES)])


def lsb(levels):
    return (levels[TOP] - levels[0]) / TOP


def line(levels, codes):
    return levels[0] + np.asarray(codes) * lsb(levels)


def inl(levels):
    levels = np.asarray(levels, dtype=float)
    return np.max(np.abs(levels - line(levels, np.arange(CODES)))) / lsb(levels)


def worst_sample(codes, samples, levels):
    distance = np.asarray(samples, dtype=float) - line(levels, codes)
    return np.max(np.abs(distance)) / lsb(levels)


def cell_errors(currents):
    currents = np.asarray(currents, dtype=float)
    mean = currents.mean()
    return 100 * (currents - mean) / mean


def worst_cell_error(currents):
    return np.max(np.abs(cell_errors(currents)))


def window(t, v, t_start, t_stop):
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside "
                         f"the record {t[0]:g} to {t[-1]:g} s")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    return times, np.interp(times, t, v)


def settling_time(t, v, t_edge, final, tolerance):
    if t_edge >= t[-1]:
        raise ValueError(f"no data after the edge at {t_edge:g} s")
    times, values = window(t, v, t_edge, t[-1])

    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(values) - 1:
        raise ValueError(f"output is still outside {final:g} +/- {tolerance:g} "
                         f"at the end of the record, {times[-1]:g} s")

    bound = final + np.sign(values[last] - final) * tolerance
    fraction = (values[last] - bound) / (values[last] - values[last + 1])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return entry - t_edge


def handover_charge(t, v, t_start, t_stop, baseline, resistance):
    times, values = window(t, v, t_start, t_stop)
    current = (values - baseline) / resistance
    return np.sum((current[1:] + current[:-1]) / 2 * np.diff(times))


def step_overshoot(t, v, t_step, flat=1e-3):
    """Overshoot as a fraction of the step after t_step, and the final value.

    The last fifth of the record must stay within `flat` of the step, or the response
    has not settled.
    """
    times, values = window(t, v, t_step, t[-1])
    start, final = values[0], values[-1]
    step = final - start
    if step == 0:
        raise ValueError(f"no step after {t_step:g} s")

    tail = values[times >= t_step + 0.8 * (times[-1] - t_step)]
    if np.ptp(tail) > flat * abs(step):
        raise ValueError(f"response still moves by {np.ptp(tail) / abs(step):.2%} of its step "
                         f"at the end of the record, {times[-1]:g} s")
    return max(0.0, np.max((values - final) / step)), final


def double_injection(driver, load, through, injected=1.0):
    """Loop gain T from Middlebrook's double injection at one break of the loop.

    driver and load are the voltages on either side of the probe source in the run with the
    voltage injected, load = driver + injection. through is the current from the driver side
    to the load side in the run with the current `injected` into the driver side.
    """
    voltage_gain = -np.asarray(driver) / np.asarray(load)
    through = np.asarray(through)
    current_gain = -(through - injected) / through
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def loop_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of the loop gain T(f).

    T is positive at low frequency in a negative-feedback loop, and the margin is taken at
    every 0 dB crossing, the smallest one counting.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise ValueError(f"{frequency.size} frequencies against {gain.size} gains")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("non-finite loop gain or frequency")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and increasing")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    if np.any(np.abs((np.diff(phase) + 180) % 360 - 180) > 90):
        raise ValueError("phase moves by more than 90 deg between two frequencies, "
                         "the sweep is too coarse")
    phase = np.degrees(np.unwrap(np.radians(phase)))
    phase -= 360 * np.round(phase[0] / 360)

    index = np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))
    if index.size == 0:
        raise ValueError(f"loop gain never crosses 0 dB between {frequency[0]:g} "
                         f"and {frequency[-1]:g} Hz")
    if magnitude[0] <= 0:
        raise ValueError(f"loop gain is {magnitude[0]:.3g} dB at the lowest frequency, "
                         f"{frequency[0]:g} Hz, so the sweep must start lower")
    if abs(phase[0]) >= 90:
        raise ValueError(f"loop gain has a phase of {phase[0]:.4g} deg at the lowest frequency, "
                         "which is not negative feedback")

    fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    logarithm = np.log10(frequency)
    crossover = 10 ** (logarithm[index] + fraction * (logarithm[index + 1] - logarithm[index]))
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = np.argmin(margin)
    return margin[worst], crossover[worst]
