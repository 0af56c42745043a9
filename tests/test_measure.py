from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
RC_STEP = CASES / "rc_step.wrdata"


# wrdata

def test_read_wrdata_ngspice_record():
    t, (a, b) = measure.read_wrdata(RC_STEP, ["v(a)", "V(B)"])
    assert len(t) == len(a) == len(b) == 68
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9)
    assert a[-1] == 1.0 and 0.99 < b[-1] < 1.0


def garbled(tmp_path, edit):
    lines = RC_STEP.read_text().splitlines(keepends=True)
    path = tmp_path / "garbled.wrdata"
    path.write_text("".join(edit(lines)))
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1] + [lines[-1][:30]],
    lambda lines: lines[:5] + [lines[5].replace("0.00000000e+00", "nan", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("0.00000000e+00", "0.0000x000e+00", 1)] + lines[6:],
    lambda lines: lines[:2],
    lambda lines: lines[1:],
    lambda lines: lines[:10] + [lines[9]] + lines[10:],
    lambda lines: lines[:1] + lines[30:] + lines[1:30],
    lambda lines: [],
], ids=["truncated", "nan", "non_numeric", "one_row", "no_header",
        "repeated_time", "time_backwards", "empty"])
def test_read_wrdata_garbled_fails(tmp_path, edit):
    with pytest.raises(ValueError):
        measure.read_wrdata(garbled(tmp_path, edit), ["v(a)", "v(b)"])


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        measure.read_wrdata(RC_STEP, ["v(a)", "v(c)"])


# crossings and sampling

def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, rising=False), [1.75, 3.75])


def test_crossing_of_ngspice_ramp():
    t, (a,) = measure.read_wrdata(RC_STEP, ["v(a)"])
    assert measure.crossings(t, a, 0.5) == pytest.approx([1.05e-9], abs=1e-15)
    assert measure.crossings(t, a, 0.5, rising=False).size == 0


def test_sample_interpolates_and_stays_inside():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 6.0])
    assert np.allclose(measure.sample(t, v, [0.5, 2.5, 3.0]), [1.0, 5.0, 6.0])
    with pytest.raises(ValueError):
        measure.sample(t, v, [1.0, 3.5])
    with pytest.raises(ValueError):
        measure.sample(t, v, [-0.1])


# levels, inl and worst sample

LEVEL0 = 0.1
STEP = 0.01


def straight(codes):
    return LEVEL0 + STEP * np.asarray(codes, dtype=float)


def stream(count=8):
    return np.tile(np.arange(17), count)


def bow(codes, height):
    codes = np.asarray(codes, dtype=float)
    return height * codes * (16 - codes) / 64


def test_levels_are_means_per_code():
    codes = stream()
    spread = np.where(np.arange(len(codes)) < len(codes) // 2, 1e-3, -1e-3)
    samples = straight(codes) + bow(codes, 0.002) + spread
    expected = straight(np.arange(17)) + bow(np.arange(17), 0.002)
    assert np.allclose(measure.levels(codes, samples), expected)


def test_bow_gives_exact_inl():
    code = np.arange(17)
    for sign in (1, -1):
        levels = straight(code) + bow(code, sign * 0.002)
        assert measure.lsb(levels) == pytest.approx(STEP)
        assert measure.inl(levels) == pytest.approx(0.2)


@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_inl_takes_the_worst_code(first, second):
    levels = straight(np.arange(17))
    levels[3] += first * STEP
    levels[12] += second * STEP
    assert measure.inl(levels) == pytest.approx(0.5)


@pytest.mark.parametrize("position", [0, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_sample_at_either_end(position, sign):
    codes = stream()
    samples = straight(codes)
    samples[position] += sign * 0.7 * STEP
    samples[len(codes) // 2] -= sign * 0.4 * STEP
    levels = straight(np.arange(17))
    assert measure.worst_sample(codes, samples, levels) == pytest.approx(0.7)


def test_missing_code_fails():
    codes = stream()
    codes[codes == 16] = 15
    with pytest.raises(ValueError, match="16"):
        measure.levels(codes, straight(codes))


def test_short_code_fails():
    codes = np.concatenate([stream(7), np.arange(16)])
    assert measure.levels(codes, straight(codes), minimum=7)[16] == pytest.approx(0.26)
    with pytest.raises(ValueError, match="16"):
        measure.levels(codes, straight(codes))


def test_truncated_levels_record_fails():
    codes = stream()
    with pytest.raises(ValueError):
        measure.levels(codes, straight(codes)[:-1])


# cell errors

def test_cell_errors_in_percent_of_mean():
    assert np.allclose(measure.cell_errors([1.02e-4, 1.0e-4, 0.98e-4]), [2.0, 0.0, -2.0])


@pytest.mark.parametrize("currents", [
    [1.03, 1.0, 1.0, 0.99, 0.98],
    [0.98, 0.99, 1.0, 1.0, 1.03],
    [0.97, 1.0, 1.0, 1.01, 1.02],
    [1.02, 1.01, 1.0, 1.0, 0.97],
])
def test_worst_cell_error_either_order_and_sign(currents):
    assert measure.worst_cell_error(currents) == pytest.approx(3.0)


# settling

TAU = 0.2e-9
EDGE = 1.0e-9
DELAY = 0.1e-9
TOLERANCE = 1 / 64


def first_order(start, final):
    t = np.arange(0, 4e-9, 1e-12)
    rise = 1 - np.exp(-np.clip(t - EDGE - DELAY, 0, None) / TAU)
    return t, start + (final - start) * rise


@pytest.mark.parametrize("start, final", [(0.0, 1.0), (1.0, 0.0)])
def test_first_order_settling(start, final):
    t, v = first_order(start, final)
    expected = DELAY + TAU * np.log(1 / TOLERANCE)
    found = measure.settling_time(t, v, EDGE, final, TOLERANCE)
    assert found == pytest.approx(expected, abs=1e-12)


def test_settling_counts_the_last_entry():
    t, v = first_order(0.0, 1.0)
    v[(t > 2.5e-9) & (t < 2.6e-9)] -= 2 * TOLERANCE
    assert measure.settling_time(t, v, EDGE, 1.0, TOLERANCE) == pytest.approx(1.5995e-9, abs=1e-13)


def test_ngspice_rc_settling():
    t, (a, b) = measure.read_wrdata(RC_STEP, ["v(a)", "v(b)"])
    edge = measure.crossings(t, a, 0.5)[0]
    tau, ramp = 1e-9, 0.1e-9
    expected = tau * np.log(100 * tau / ramp * np.expm1(ramp / tau)) - ramp / 2
    assert measure.settling_time(t, b, edge, 1.0, 0.01) == pytest.approx(expected, abs=10e-12)


def test_unsettled_record_fails():
    t, v = first_order(0.0, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, EDGE, 1.05, TOLERANCE)
    short = t < EDGE + 0.5e-9
    with pytest.raises(ValueError):
        measure.settling_time(t[short], v[short], EDGE, 1.0, TOLERANCE)


def test_settling_needs_data_after_the_edge():
    t, v = first_order(0.0, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, t[-1], 1.0, TOLERANCE)


# handover charge

def glitch(height):
    t = np.array([0.0, 1.0, 1.001, 1.2, 1.201, 1.7, 3.0]) * 1e-9
    v = 0.3 + np.array([0.0, 0.0, height, height, 0.0, 0.0, 0.0])
    return t, v


@pytest.mark.parametrize("height", [0.01, -0.01])
def test_rectangular_glitch_charge(height):
    t, v = glitch(height)
    charge = measure.handover_charge(t, v, 0.5e-9, 2.0e-9, 0.3, 200.0)
    assert charge == pytest.approx(height / 200.0 * 0.2e-9, rel=1e-9)


def test_charge_window_ends_are_interpolated():
    t, v = glitch(0.01)
    charge = measure.handover_charge(t, v, 0.5e-9, 1.1005e-9, 0.3, 200.0)
    assert charge == pytest.approx(5e-15, rel=1e-9)


def test_charge_window_outside_record_fails():
    t, v = glitch(0.01)
    with pytest.raises(ValueError):
        measure.handover_charge(t, v, 0.5e-9, 3.5e-9, 0.3, 200.0)
    with pytest.raises(ValueError):
        measure.handover_charge(t, v, 2.0e-9, 1.0e-9, 0.3, 200.0)


# loop step response

LOOP_STEP = 10e-9


def second_order(zeta, natural=2 * np.pi * 50e6, stop=200e-9):
    t = np.arange(0, stop, 10e-12)
    after = np.clip(t - LOOP_STEP, 0, None)
    if zeta < 1:
        damped = natural * np.sqrt(1 - zeta**2)
        envelope = np.exp(-zeta * natural * after) / np.sqrt(1 - zeta**2)
        rise = 1 - envelope * np.sin(damped * after + np.arccos(zeta))
    else:
        rise = 1 - (1 + natural * after) * np.exp(-natural * after)
    return t, 1.3 + 0.01 * rise


@pytest.mark.parametrize("zeta, margin", [(0.3, 33.27), (0.5, 51.83), (0.7, 65.16)])
def test_known_damping_gives_known_margin(zeta, margin):
    t, v = second_order(zeta)
    overshoot, final = measure.step_overshoot(t, v, LOOP_STEP)
    assert overshoot == pytest.approx(np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), rel=1e-3)
    assert final == pytest.approx(1.31)
    assert measure.two_pole_phase_margin(overshoot) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_falling_step_overshoot(sign):
    t, v = second_order(0.5)
    overshoot, _ = measure.step_overshoot(t, sign * v, LOOP_STEP)
    assert overshoot == pytest.approx(0.163, abs=1e-3)


def test_no_overshoot_gives_the_critical_bound():
    t, v = second_order(1.0)
    overshoot, _ = measure.step_overshoot(t, v, LOOP_STEP)
    assert overshoot < 1e-3
    assert measure.two_pole_phase_margin(overshoot) == pytest.approx(76.35, abs=0.01)
    assert measure.two_pole_phase_margin(0.0) == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("response", [
    lambda: second_order(0.02),
    lambda: second_order(1.0, natural=2 * np.pi * 3e6),
    lambda: (np.linspace(0, 100e-9, 101), np.linspace(1.3, 1.31, 101)),
], ids=["ringing", "slow", "ramp"])
def test_unsettled_step_fails(response):
    t, v = response()
    with pytest.raises(ValueError, match="still moves"):
        measure.step_overshoot(t, v, LOOP_STEP)
