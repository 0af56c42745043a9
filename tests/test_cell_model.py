import dataclasses

import numpy as np
import pytest

from model import cell_model, modulator, streams
from model.cell_model import CELLS, PERIOD, SLOT, SPARE
from model.modulator import RECORD, TONE_BIN

UNIT = 125e-6


def flat(**changes):
    return dataclasses.replace(cell_model.Parameters(UNIT, 200.0, np.full(CELLS, UNIT)),
                               **changes)


@pytest.fixture(scope="module")
def tone_codes():
    return streams.tone_stream()


# rotation

def test_spare_carries_the_bit_of_the_calibrating_cell():
    assert cell_model.carriers(5)[5] == SPARE
    assert list(np.delete(cell_model.carriers(5), 5)) == [c for c in range(16) if c != 5]
    assert list(cell_model.carriers(SPARE)) == list(range(16))


def test_boundary_bits_at_the_ends_of_the_refresh():
    assert cell_model.boundary_bits(0) == (0, 0)
    assert cell_model.boundary_bits(7) == (6, 7)
    assert cell_model.boundary_bits(SPARE) == (15, 15)


# output

def test_ideal_cells_give_ideal_levels():
    codes = np.arange(17)
    out = cell_model.outputs(codes, flat(), terms=("static",))
    assert out == pytest.approx((2 * codes - 16) * UNIT)


@pytest.mark.parametrize("slot", [3, 11])
def test_cell_error_follows_its_carrier(slot):
    currents = np.full(CELLS, UNIT)
    currents[slot] += 1e-6
    codes = np.full(SLOT, slot + 1)
    out = cell_model.outputs(codes, flat(currents=currents), start_cycle=slot * SLOT,
                             terms=("static",))
    # while the cell calibrates, the spare carries its bit and its error is gone
    assert out == pytest.approx(np.full(SLOT, (2 * (slot + 1) - 16) * UNIT))
    out = cell_model.outputs(codes, flat(currents=currents), start_cycle=(slot + 1) * SLOT,
                             terms=("static",))
    assert out == pytest.approx(np.full(SLOT, (2 * (slot + 1) - 16) * UNIT + 1e-6))


def test_tail_is_the_missing_part_of_the_step():
    fraction = 0.004
    codes = np.array([4, 4, 10, 10, 2])
    out = cell_model.outputs(codes, flat(tail=(np.array([0, 16]), np.array([fraction] * 2))),
                             terms=("static", "tail"))
    ideal = (2 * codes - 16) * UNIT
    step = np.diff(codes, prepend=codes[0])
    assert out - ideal == pytest.approx(-fraction * step * 2 * UNIT)


@pytest.mark.parametrize("returning, leaving", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_handover_charge_by_moving_bits(returning, leaving):
    charges = {key: 0.0 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]}
    charges[(returning, leaving)] = 10e-15
    # boundary into slot 8: bit 8 leaves cell 8, bit 7 returns to cell 7
    before = 9 if leaving else 7
    after = 8 if returning else 7
    codes = np.array([before] * 3 + [after] * 3)
    out = cell_model.outputs(codes, flat(handover=charges), start_cycle=8 * SLOT - 3,
                             terms=("static", "handover"))
    extra = out - (2 * codes - 16) * UNIT
    assert extra[3] == pytest.approx(10e-15 / PERIOD)
    assert np.delete(extra, 3) == pytest.approx(np.zeros(5), abs=1e-12)


def test_coupling_is_odd_about_mid_scale():
    coupling = {"precal": (1e-15, 0.0), "preset": (0.0, 0.0)}
    for code, sign in ((4, -1), (12, 1), (8, 0)):
        out = cell_model.outputs(np.full(SLOT, code), flat(coupling=coupling),
                                 terms=("static", "coupling"))
        extra = out - (2 * code - 16) * UNIT
        assert extra[2] == pytest.approx(sign * 8 * 1e-15 / PERIOD)


def test_unknown_term_fails():
    with pytest.raises(ValueError):
        cell_model.outputs([1, 2], flat(), terms=("static", "glitch"))


# agreement measure

def test_shape_removes_offset_and_gain():
    levels = 3.0 + 0.5 * np.arange(17)
    assert cell_model.shape(levels) == pytest.approx(np.zeros(17), abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.004, -0.011), (-0.011, 0.004)])
def test_disagreement_takes_the_worst_code_in_either_order(first, second):
    line = np.arange(17, dtype=float)
    model = line.copy()
    model[5] += first
    model[11] += second
    assert cell_model.disagreement(model, line) == pytest.approx(0.011, rel=1e-9)


def test_levels_need_every_code():
    with pytest.raises(ValueError):
        cell_model.levels(np.arange(16), flat())


# in-band measure on model streams

def test_handover_of_the_moving_bit_sign_costs_sndr(tone_codes):
    # 30 fC a boundary with the sign of each moving bit leaves about 54 dB
    charges = {(a, b): 30e-15 * ((2 * a - 1) + (2 * b - 1)) for a in (0, 1) for b in (0, 1)}
    sndr, sfdr = modulator.in_band(cell_model.outputs(tone_codes, flat(handover=charges),
                                                      terms=("static", "handover")))
    assert sndr == pytest.approx(54.5, abs=1.0)
    assert sfdr > sndr


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_cell_errors_in_both_orders(tone_codes, order):
    # two cells 0.5 % and 0.1 % high, fed in both orders: the rotation spreads the error over
    # every cell in turn, so either order leaves the same SNDR to within a few tenths of a dB
    currents = np.full(CELLS, UNIT)
    currents[[2, 13][::order]] += UNIT * np.array([0.005, 0.001])
    sndr, _ = modulator.in_band(cell_model.outputs(tone_codes, flat(currents=currents),
                                                   terms=("static",)))
    reference, _ = modulator.in_band(cell_model.outputs(
        tone_codes, flat(currents=np.where(np.arange(CELLS) == 2, UNIT * 1.005, UNIT)),
        terms=("static",)))
    assert sndr < modulator.in_band(tone_codes)[0]
    assert sndr == pytest.approx(reference, abs=1.0)


def test_blackman_window_keeps_out_of_band_power_out():
    # a strong tone above the band and off its bin leaks into the band through a
    # rectangular window by far more than the noise, but not through Blackman's
    n = np.arange(RECORD)
    noise = np.random.default_rng(3).normal(0, 1e-3, RECORD)
    x = modulator.tone(RECORD, TONE_BIN, -3) + noise
    clean, _ = modulator.in_band(x)
    loud = x + 4 * np.sin(2 * np.pi * 3000.5 * n / RECORD)
    assert modulator.in_band(loud)[0] == pytest.approx(clean, abs=0.3)

    power = np.abs(np.fft.rfft(loud)) ** 2
    band = power[4:modulator.BAND_BINS + 1].copy()
    band[TONE_BIN - 4 - 3:TONE_BIN - 4 + 4] = 0
    assert 10 * np.log10(power[TONE_BIN - 3:TONE_BIN + 4].sum() / band.sum()) < clean - 20
