import numpy as np

CODES = 17
TOP = CODES - 1


def read_wrdata(path, names):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in rows[0]]
    if header[0] != "time":
        raise ValueError(f"{path}: first line is not a vector header "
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

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    columns = []
    for name in names:
        if name.lower() not in header[1:]:
            raise ValueError(f"{path}: no vector {name} in {' '.join(header)}")
        columns.append(data[:, header.index(name.lower())])
    return time, columns


def crossings(t, v, level, rising=True):
    before = v[:-1] - level
    after = v[1:] - level
    if rising:
        index = np.flatnonzero((before < 0) & (after >= 0))
    else:
        index = np.flatnonzero((before > 0) & (after <= 0))
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"sample time outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, v)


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


def two_pole_phase_margin(overshoot, resolution=1e-3):
    """Phase margin in degrees of the two-pole loop whose closed-loop step overshoots so much.

    Below `resolution` the response counts as critically damped, so the result is a lower bound.
    """
    if overshoot < resolution:
        zeta = 1.0
    else:
        logarithm = np.log(overshoot)
        zeta = -logarithm / np.sqrt(np.pi**2 + logarithm**2)
    return np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))
