import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402

FS = 70.4e6
BAND = 2.2e6
POINTS = 1 << 18


def record(amplitude, noise, harmonics=(), seed=3):
    """Codes of a coherent tone near 699 kHz with white noise and harmonics (bin, dBc)."""
    tone_hz = spectrum.coherent_frequency(699e3, POINTS, FS)
    n = np.arange(POINTS)
    tone_bin = round(tone_hz * POINTS / FS)
    codes = 8 * amplitude * np.sin(2 * np.pi * tone_bin * n / POINTS)
    for bin_index, level_dbc in harmonics:
        codes += 8 * amplitude * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * bin_index * n / POINTS + 0.3)
    codes += 8 * noise * np.random.default_rng(seed).standard_normal(POINTS)
    return codes, tone_hz, tone_bin


def expected_noise(noise):
    """White noise power that falls in the bins the measurement counts."""
    band_bins = int(BAND * POINTS / FS)
    counted = band_bins - spectrum.DC_BINS - (2 * spectrum.LOBE_BINS + 1)
    return noise ** 2 * counted / (POINTS / 2)


def test_tone_noise_and_harmonic():
    amplitude, noise = 0.5, 1e-3
    codes, tone_hz, tone_bin = record(amplitude, noise, [(3 * 2603, -75)])
    result = spectrum.analyse(codes, FS, BAND, tone_hz)
    harmonic_power = (amplitude * 10 ** (-75 / 20)) ** 2 / 2
    sndr = 10 * math.log10(amplitude ** 2 / 2 / (expected_noise(noise) + harmonic_power))
    assert tone_bin == 2603
    assert result["sndr_db"] == pytest.approx(sndr, abs=0.3)
    assert result["sfdr_dbc"] == pytest.approx(75, abs=0.3)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(amplitude), abs=0.05)
    assert result["spur_hz"] == pytest.approx(3 * tone_hz)


def test_noise_alone_and_twice_the_power():
    amplitude, noise = 0.5, 1e-3
    codes, tone_hz, _ = record(amplitude, noise)
    once = spectrum.analyse(codes, FS, BAND, tone_hz)
    codes, tone_hz, _ = record(amplitude, noise * math.sqrt(2))
    twice = spectrum.analyse(codes, FS, BAND, tone_hz)
    sndr = 10 * math.log10(amplitude ** 2 / 2 / expected_noise(noise))
    assert once["sndr_db"] == pytest.approx(sndr, abs=0.3)
    assert once["noise_dbfs"] == pytest.approx(10 * math.log10(expected_noise(noise) / 0.5), abs=0.3)
    assert once["sndr_db"] - twice["sndr_db"] == pytest.approx(10 * math.log10(2), abs=0.3)


def test_harmonic_out_of_band_is_not_counted():
    amplitude, noise = 0.5, 1e-4
    codes, tone_hz, tone_bin = record(amplitude, noise, [(3 * 2603, -75)])
    inside = spectrum.analyse(codes, FS, BAND, tone_hz)
    codes, tone_hz, _ = record(amplitude, noise, [(5 * 2603, -75)])
    outside = spectrum.analyse(codes, FS, BAND, tone_hz)
    assert 5 * tone_hz > BAND > 3 * tone_hz
    assert inside["sfdr_dbc"] == pytest.approx(75, abs=0.3)
    assert outside["sfdr_dbc"] > 95
    assert outside["sndr_db"] > inside["sndr_db"] + 5


@pytest.mark.parametrize("levels", [(-70, -80), (-80, -70)])
def test_largest_spur_sets_sfdr_in_either_order(levels):
    codes, tone_hz, _ = record(0.5, 1e-5, [(2 * 2603, levels[0]), (3 * 2603, levels[1])])
    result = spectrum.analyse(codes, FS, BAND, tone_hz)
    assert result["sfdr_dbc"] == pytest.approx(70, abs=0.3)
    assert result["spur_hz"] == pytest.approx((2 if levels[0] > levels[1] else 3) * tone_hz)


def test_sign_of_the_codes_does_not_matter():
    codes, tone_hz, _ = record(0.25, 1e-4, [(2 * 2603, -80)])
    assert spectrum.analyse(-codes, FS, BAND, tone_hz)["sfdr_dbc"] == pytest.approx(80, abs=0.3)


def test_coherent_frequency_is_the_nearest_odd_bin():
    frequency = spectrum.coherent_frequency(699e3, 1 << 20, FS)
    assert frequency * (1 << 20) / FS == pytest.approx(10411)
    assert spectrum.coherent_frequency(FS / 64 * 10.4, 64, FS) == pytest.approx(FS / 64 * 11)
    assert spectrum.coherent_frequency(FS / 64 * 9.6, 64, FS) == pytest.approx(FS / 64 * 9)
    with pytest.raises(ValueError):
        spectrum.coherent_frequency(699e3, 1000, FS)


@pytest.mark.parametrize("codes", [
    None,
    [],
    ["a"] * 4096,
    np.full(4096, np.nan),
    np.full(4096, 9.0),
    np.zeros((64, 64)),
])
def test_missing_or_garbled_codes_raise(codes):
    tone_hz = spectrum.coherent_frequency(699e3, 4096, FS)
    with pytest.raises(ValueError):
        spectrum.analyse(codes, FS, BAND, tone_hz)


def test_tone_off_its_bin_or_out_of_band_raises():
    codes, tone_hz, _ = record(0.5, 1e-3)
    with pytest.raises(ValueError):
        spectrum.analyse(codes, FS, BAND, tone_hz * 1.0001)
    with pytest.raises(ValueError):
        spectrum.analyse(codes, FS, BAND, 3e6)


def test_dynamic_range_from_the_low_levels():
    levels = [-80, -60, -40, -10, -6]
    sndr = [level + 72 for level in levels[:3]] + [60, 63]
    assert spectrum.dynamic_range(levels, sndr) == pytest.approx(72)
    assert spectrum.dynamic_range(levels[::-1], sndr[::-1]) == pytest.approx(72)


@pytest.mark.parametrize("levels, sndr", [
    ([-60, -10, -6], [12, 60, 63]),
    ([-60, -60, -6], [12, 12, 63]),
    ([-60, -40], [12]),
    ([-60, -40], [12, float("nan")]),
    ([-60, -40], [32, 12]),
])
def test_dynamic_range_needs_two_rising_points(levels, sndr):
    with pytest.raises(ValueError):
        spectrum.dynamic_range(levels, sndr)


def test_noise_dynamic_range_of_known_noise():
    noise = 10 ** (-70 / 20) * math.sqrt(0.5) * math.sqrt(POINTS / 2 / int(BAND * POINTS / FS))
    readings = [spectrum.analyse(record(1e-3, noise, seed=seed)[0], FS, BAND, record(1e-3, noise)[1])["noise_dbfs"]
                for seed in range(4)]
    counted = expected_noise(noise) / 0.5
    assert spectrum.noise_dynamic_range(readings) == pytest.approx(-10 * math.log10(counted), abs=0.1)
    doubled = [reading + 10 * math.log10(2) for reading in readings]
    assert spectrum.noise_dynamic_range(doubled) == pytest.approx(spectrum.noise_dynamic_range(readings) - 3.01,
                                                                  abs=0.01)


def test_noise_dynamic_range_takes_the_mean_power():
    assert spectrum.noise_dynamic_range([-70.0, -80.0]) == pytest.approx(-10 * math.log10(0.55e-7))
    assert spectrum.noise_dynamic_range([-80.0, -70.0]) == spectrum.noise_dynamic_range([-70.0, -80.0])


@pytest.mark.parametrize("readings", [[], [float("nan")], ["x"], None, [[-70.0, -71.0]]])
def test_noise_dynamic_range_refuses_garbled_readings(readings):
    with pytest.raises(ValueError):
        spectrum.noise_dynamic_range(readings)
