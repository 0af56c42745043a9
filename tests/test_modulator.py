import numpy as np
import pytest

from model import modulator, streams
from model.modulator import RECORD, TONE_BIN


@pytest.fixture(scope="module")
def ideal():
    return modulator.modulate(modulator.tone(RECORD, TONE_BIN, -3))


# input scaling

def test_tone_scaling():
    assert np.ptp(modulator.tone(RECORD, 8, 0)) == pytest.approx(16.0, abs=1e-6)
    x = modulator.tone(RECORD, TONE_BIN, -3)
    assert x.mean() == pytest.approx(8.0)
    assert x.max() - 8 == pytest.approx(5.657, abs=0.01)


# ideal modulator

def test_ideal_sqnr_at_minus_3_dbfs(ideal):
    sqnr, sfdr = modulator.in_band(ideal)
    assert sqnr >= 66
    assert sfdr >= 66


def test_codes_inside_range(ideal):
    assert ideal.dtype.kind == "i"
    assert ideal.min() == 0 and ideal.max() == 16


def test_recovery_from_overload():
    overload = modulator.tone(RECORD, TONE_BIN, 1)
    x = np.concatenate([overload, modulator.tone(RECORD, TONE_BIN, -3)])
    codes, internal = modulator.loop(x)

    # the clamped error passes h(z) with tap magnitudes summing to 6.75
    bound = modulator.ERROR_CLAMP * np.abs(modulator.FEEDBACK).sum()
    assert np.abs(internal[:RECORD] - overload).max() <= bound
    assert codes.min() == 0 and codes.max() == 16

    sqnr, _ = modulator.in_band(codes[RECORD:])
    assert sqnr >= 66


# spectrum measure

def noisy_tone(sndr_db, seed=5):
    x = modulator.tone(RECORD, TONE_BIN, -3)
    signal = np.var(x)
    # white noise puts one part in OSR of its power in band
    sigma = np.sqrt(signal / 10 ** (sndr_db / 10) * modulator.OSR)
    return x + np.random.default_rng(seed).normal(0, sigma, RECORD)


@pytest.mark.parametrize("sndr_db", [40.0, 60.0])
def test_known_sndr(sndr_db):
    found, _ = modulator.in_band(noisy_tone(sndr_db))
    assert found == pytest.approx(sndr_db, abs=0.5)


@pytest.mark.parametrize("second, third", [(-70, -62), (-62, -70)])
def test_sfdr_takes_the_largest_spur(second, third):
    n = np.arange(RECORD)
    x = noisy_tone(110)
    amplitude = x.max() - 8
    for harmonic, level in ((2, second), (3, third)):
        x += amplitude * 10 ** (level / 20) * np.cos(2 * np.pi * harmonic * TONE_BIN * n / RECORD)
    _, sfdr = modulator.in_band(x)
    assert sfdr == pytest.approx(62.0, abs=0.1)


def test_truncated_record_fails(ideal):
    with pytest.raises(ValueError):
        modulator.in_band(ideal[:-1])
    with pytest.raises(ValueError):
        modulator.in_band(ideal[:RECORD // 2])


def test_non_finite_record_fails(ideal):
    samples = ideal.astype(float)
    samples[100] = np.nan
    with pytest.raises(ValueError):
        modulator.in_band(samples)


# bench streams

def test_levels_stream_holds_every_code():
    codes = streams.levels_stream()
    assert len(codes) == 272
    assert np.all(np.bincount(codes, minlength=17) == 16)
    assert np.array_equal(codes, streams.levels_stream())


def test_dsource_is_thermometer(tmp_path):
    path = tmp_path / "therm.dsource"
    streams.write_dsource(path, [0, 3, 16], 1e-9, 2.5e-9, 0.2e-9)
    rows = [line.split() for line in path.read_text().splitlines()]
    assert [float(row[0]) for row in rows] == pytest.approx([1.2e-9, 3.7e-9, 6.2e-9])
    assert rows[0][1:] == ["0s"] * 16
    assert rows[1][1:] == ["1s"] * 3 + ["0s"] * 13
    assert rows[2][1:] == ["1s"] * 16
    with pytest.raises(ValueError):
        streams.write_dsource(path, [17], 0.0, 2.5e-9, 0.0)
