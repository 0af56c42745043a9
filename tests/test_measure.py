import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

sys.path.append(str(Path(__file__).parents[1] / "bench"))
import calloop  # noqa: E402
import whole  # noqa: E402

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


def test_read_ac_pairs_the_columns(tmp_path):
    path = tmp_path / "ac.wrdata"
    path.write_text(" frequency v(a) v(a) v(b)\n 1e3 1 -2 5\n 1e4 3 4 6\n")
    frequency, (a,) = measure.read_ac(path, ["V(A)"])
    assert np.allclose(frequency, [1e3, 1e4]) and np.allclose(a, [1 - 2j, 3 + 4j])
    with pytest.raises(ValueError, match="not complex"):
        measure.read_ac(path, ["v(b)"])
    with pytest.raises(ValueError, match="starting with time"):
        measure.read_wrdata(path, ["v(a)"])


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


def test_step_across_event():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where(t < 5e-9, 0.3, 0.5)
    assert measure.step_across(t, v, 5e-9, 0.2e-9, 1e-9) == pytest.approx(0.2)
    assert measure.step_across(t, -v, 5e-9, 0.2e-9, 1e-9) == pytest.approx(-0.2)


def test_step_across_outside_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.step_across(t, t, 9.5e-9, 0.2e-9, 1e-9)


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


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_known_damping_gives_known_overshoot(zeta):
    t, v = second_order(zeta)
    overshoot, final = measure.step_overshoot(t, v, LOOP_STEP)
    assert overshoot == pytest.approx(np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), rel=1e-3)
    assert final == pytest.approx(1.31)


@pytest.mark.parametrize("sign", [1, -1])
def test_falling_step_overshoot(sign):
    t, v = second_order(0.5)
    overshoot, _ = measure.step_overshoot(t, sign * v, LOOP_STEP)
    assert overshoot == pytest.approx(0.163, abs=1e-3)


def test_critical_damping_has_no_overshoot():
    t, v = second_order(1.0)
    overshoot, _ = measure.step_overshoot(t, v, LOOP_STEP)
    assert overshoot < 1e-3


@pytest.mark.parametrize("response", [
    lambda: second_order(0.02),
    lambda: second_order(1.0, natural=2 * np.pi * 3e6),
    lambda: (np.linspace(0, 100e-9, 101), np.linspace(1.3, 1.31, 101)),
], ids=["ringing", "slow", "ramp"])
def test_unsettled_step_fails(response):
    t, v = response()
    with pytest.raises(ValueError, match="still moves"):
        measure.step_overshoot(t, v, LOOP_STEP)


# loop gain

SWEEP = np.logspace(3, 10, 351)


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc, first, second):
    # |T| = 1 is a quadratic in the square of the frequency
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    crossover = np.sqrt((-b + np.sqrt(b**2 + 4 * a * (dc**2 - 1))) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return margin, crossover


def test_double_pole_margin_by_hand():
    # a gain of 4 over a double pole crosses at sqrt(3) times the pole, 120 deg down
    margin, crossover = measure.loop_margin(SWEEP, two_pole(SWEEP, 4, 10e6, 10e6))
    assert margin == pytest.approx(60, abs=0.05)
    assert crossover == pytest.approx(np.sqrt(3) * 10e6, rel=1e-3)


@pytest.mark.parametrize("second", [20e6, 60e6, 200e6])
def test_two_pole_margin(second):
    margin, crossover = measure.loop_margin(SWEEP, two_pole(SWEEP, 1000, 50e3, second))
    expected, frequency = two_pole_margin(1000, 50e3, second)
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(frequency, rel=1e-3)


def test_smallest_margin_of_several_crossings():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    magnitude = np.array([20, -3, 3, -20])
    phase = np.array([-10, -100, -150, -160])
    gain = 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))
    margin, crossover = measure.loop_margin(frequency, gain)
    assert margin == pytest.approx(180 - 150 - 10 * 3 / 23)
    assert crossover == pytest.approx(10 ** (8 + 3 / 23))


@pytest.mark.parametrize("sweep, gain", [
    (np.logspace(1, 5, 201), lambda f: 1000 / (1 + 1j * f / 1e3)),
    (SWEEP, lambda f: 0.5 / (1 + 1j * f / 1e6)),
], ids=["always_above", "always_below"])
def test_record_without_crossover_fails(sweep, gain):
    with pytest.raises(ValueError, match="0 dB"):
        measure.loop_margin(sweep, gain(sweep))


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="negative feedback"):
        measure.loop_margin(SWEEP, -two_pole(SWEEP, 1000, 50e3, 60e6))


def test_coarse_sweep_fails():
    sweep = np.logspace(3, 10, 8)
    with pytest.raises(ValueError, match="coarse"):
        measure.loop_margin(sweep, two_pole(sweep, 1000, 1e5, 1e5) ** 2)


def test_double_injection_removes_the_loading():
    s = 2j * np.pi * SWEEP
    forward = two_pole(SWEEP, 1000, 50e3, 60e6)
    driver_impedance = 2e3 / (1 + s * 2e3 * 1e-12)
    load_impedance = 1e3 / (1 + s * 1e3 * 3e-12)

    # one volt in series, then one ampere into the driver side
    load = 1 / (1 + forward + driver_impedance / load_impedance)
    driver = load - 1
    node = 1 / (1 / load_impedance + (1 + forward) / driver_impedance)
    through = node / load_impedance

    expected = forward * load_impedance / (driver_impedance + load_impedance)
    assert np.allclose(measure.double_injection(driver, load, through), expected, rtol=1e-9)


def test_ideal_loop_in_ngspice(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", ""),
                        ("SIGNOFF_NETLIST", ""), ("SIGNOFF_VDD", 1.8)):
        monkeypatch.setenv(name, str(value))
    env = whole.Environment()
    first, second = 50e3, 60e6

    # 1000 at dc, the second pole from both sides of the break, which load each other
    circuit = f"""
gfirst n1 0 load 0 1m
rfirst n1 0 100k
cfirst n1 0 {1 / (2 * np.pi * 100e3 * first):.6e}
gsecond 0 driver n1 0 10m
rsecond driver 0 2k
csecond driver 0 1p
rload load 0 2k
cload load 0 {1 / (2 * np.pi * 1e3 * second) - 1e-12:.6e}
"""
    frequency, gain = calloop.loop_gain(env, "ideal two-pole loop", circuit, "driver", "load")
    expected, crossover = two_pole_margin(1000, first, second)
    margin, found = measure.loop_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossover, rel=2e-3)

    # the voltage run alone misses the loading at the break
    _, (driver, load) = measure.read_ac(tmp_path / "voltage.data", ["v(driver)", "v(load)"])
    assert abs(measure.loop_margin(frequency, -driver / load)[0] - expected) > 2


# loop break in the cell

CELL = """* steer_cell
.subckt steer_cell VDD VSS CAL
xhold G VDD sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcasc B VBC S VDD sky130_fd_pr__pfet_01v8_lvt w=720 l=2
xtrim S G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 $ the trim
+ l=2 nf=4
xs1 G SAMP B VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
.ends
"""


def test_trim_gate_is_cut_from_g():
    lines = calloop.open_cell(CELL).splitlines()
    assert lines[0] == ".subckt steer_cell_open VDD VSS CAL G TRIMGATE"
    assert lines[3] == "xtrim S TRIMGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=4"
    assert lines[1].split()[1] == lines[4].split()[1] == "G"


@pytest.mark.parametrize("edit, count", [
    (lambda text: text.replace("xtrim S G", "xtrim S X"), 0),
    (lambda text: text.replace("xs1 G SAMP B", "xs1 S G B"), 2),
], ids=["missing", "twice"])
def test_trim_found_other_than_once_fails(edit, count):
    with pytest.raises(SystemExit, match=f"found {count} devices"):
        calloop.open_cell(edit(CELL))


# operating point, bias settling and numbered clock edges

PRINTED = """Note: vdd: dc value used for op instead of transient time=0 value.
v(vbc) = 7.462912e-01
V(xb.vbn) = 7.744455e-01
i(vdd) = -3.524900e-03
v(vbc) = 1.5
"""


def test_printed_values_reads_each_name_once():
    values = measure.printed_values(PRINTED, ["v(vbc)", "v(xb.vbn)", "I(vdd)"])
    assert values == {"v(vbc)": pytest.approx(0.7462912), "v(xb.vbn)": pytest.approx(0.7744455),
                      "i(vdd)": pytest.approx(-3.5249e-3)}


def test_printed_values_missing_or_garbled_fails():
    with pytest.raises(ValueError, match="v\\(vgref\\)"):
        measure.printed_values(PRINTED, ["v(vbc)", "v(vgref)"])
    with pytest.raises(ValueError, match="unreadable"):
        measure.printed_values("v(vbc) = 7.46x-01\n", ["v(vbc)"])
    with pytest.raises(ValueError):
        measure.printed_values("", ["v(vbc)"])


def test_settled_after_takes_the_later_wave_in_either_order():
    t = np.linspace(0, 10e-6, 100001)
    falling = 1 + np.exp(-t / 1e-6)
    rising = 2 - 0.5 * np.exp(-t / 2e-6)
    # 1 us ln(100) and 2 us ln(50)
    assert measure.settled_after(t, [falling], [1], 0.01) == pytest.approx(4.605e-6, abs=1e-9)
    assert measure.settled_after(t, [rising], [2], 0.01) == pytest.approx(7.824e-6, abs=1e-9)
    assert measure.settled_after(t, [falling, rising], [1, 2], 0.01) == pytest.approx(7.824e-6, abs=1e-9)
    assert measure.settled_after(t, [rising, falling], [2, 1], 0.01) == pytest.approx(7.824e-6, abs=1e-9)


def test_settled_after_none_while_outside_at_the_end():
    t = np.linspace(0, 10e-6, 1001)
    assert measure.settled_after(t, [1 + np.exp(-t / 5e-6)], [1], 0.01) is None
    assert measure.settled_after(t, [np.ones_like(t)], [1], 0.01) == 0.0
    with pytest.raises(ValueError):
        measure.settled_after(t, [np.ones_like(t)], [1, 2], 0.01)


def test_numbered_edges_places_late_and_missing_first_edges():
    period, start = 2.5e-9, 1e-9
    lag = np.array([0.6, 0.4, 0.3] + [0.15] * 7)
    found = start + (np.arange(4, 14) + lag) * period
    edges = measure.numbered_edges(found, start, period, 12)
    assert np.all(np.isnan(edges[:4]))
    assert edges[4] == pytest.approx(start + 4.6 * period)
    assert edges[11] == pytest.approx(start + 11.15 * period)


def test_numbered_edges_gap_or_short_record_fails():
    period, start = 2.5e-9, 1e-9
    found = start + (np.arange(0, 10) + 0.15) * period
    with pytest.raises(ValueError):
        measure.numbered_edges(np.delete(found, 5), start, period, 10)
    with pytest.raises(ValueError):
        measure.numbered_edges(found, start, period, 11)
    with pytest.raises(ValueError):
        measure.numbered_edges(found[:1], start, period, 1)
