import math

import numpy as np

FULL_SCALE = 8
LOBE_BINS = 4
DC_BINS = LOBE_BINS

# 4-term Blackman-Harris, sidelobes at -92 dB
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def window(points):
    phase = 2 * np.pi * np.arange(points) / points
    return sum((-1) ** i * a * np.cos(i * phase) for i, a in enumerate(BLACKMAN_HARRIS))


def coherent_frequency(target_hz, points, fs):
    """Frequency of the odd FFT bin nearest the target. With a power-of-two record an odd bin is
    prime to the length, so every sample of the tone has its own phase."""
    if points < 4 or points & (points - 1):
        raise ValueError("the record length must be a power of two")
    if not 0 < target_hz < fs / 2:
        raise ValueError("the target must lie between DC and fs/2")
    position = target_hz * points / fs
    below = 2 * math.floor((position - 1) / 2) + 1
    bin_index = below if position - below <= below + 2 - position else below + 2
    return bin_index * fs / points


def _codes(codes):
    if codes is None:
        raise ValueError("no codes")
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the codes are not numbers") from None
    if values.ndim != 1 or values.size < 1024:
        raise ValueError("the codes must be one record of 1024 or more samples")
    if not np.all(np.isfinite(values)) or np.abs(values).max() > FULL_SCALE:
        raise ValueError(f"a code is not finite or lies outside -{FULL_SCALE}..+{FULL_SCALE}")
    return values


def analyse(codes, fs=70.4e6, band_hz=2.2e6, tone_hz=None):
    """SNDR, SFDR and levels of a coherent tone in a record of output codes.

    Every bin is scaled so that a tone reads its power in its peak bin. Noise is the sum of the
    in-band bins, outside DC and the tone's main lobe, divided by the window's noise bandwidth.
    Levels are in dB against a full-scale sine, whose peak is 8 codes."""
    values = _codes(codes)
    points = values.size
    if tone_hz is None or not 0 < tone_hz < band_hz:
        raise ValueError("the tone must lie inside the band")
    tone = tone_hz * points / fs
    tone_bin = round(tone)
    if abs(tone - tone_bin) > 1e-6:
        raise ValueError(f"the tone at {tone_hz} Hz is not on an FFT bin")
    band_bins = int(band_hz * points / fs)
    if tone_bin - LOBE_BINS <= DC_BINS:
        raise ValueError("the tone's main lobe reaches DC")

    shape = window(points)
    spectrum = np.fft.rfft(values / FULL_SCALE * shape)
    power = 2 * np.abs(spectrum) ** 2 / shape.sum() ** 2
    bandwidth = points * np.sum(shape ** 2) / shape.sum() ** 2

    others = np.zeros(power.size, dtype=bool)
    others[DC_BINS + 1:band_bins + 1] = True
    others[tone_bin - LOBE_BINS:tone_bin + LOBE_BINS + 1] = False

    signal = power[tone_bin]
    noise = power[others].sum() / bandwidth
    spur = power[others].max()
    full_scale = 0.5
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_dbc": 10 * math.log10(signal / spur),
        "signal_dbfs": 10 * math.log10(signal / full_scale),
        "noise_dbfs": 10 * math.log10(noise / full_scale),
        "spur_hz": np.flatnonzero(others)[np.argmax(power[others])] * fs / points,
        "tone_bin": tone_bin,
        "points": points,
    }


def dynamic_range(levels_dbfs, sndr_db):
    """Full scale less the input level at which SNDR falls to 0 dB, from a line fitted to the
    points below -20 dBFS, where the SNDR rises dB for dB."""
    levels = np.asarray(levels_dbfs, dtype=float)
    sndr = np.asarray(sndr_db, dtype=float)
    if levels.shape != sndr.shape or levels.ndim != 1:
        raise ValueError("levels and SNDR must be two lists of one length")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(sndr)):
        raise ValueError("a level or an SNDR is not finite")
    low = levels < -20
    if np.count_nonzero(low) < 2 or np.unique(levels[low]).size < 2:
        raise ValueError("too few levels below -20 dBFS to extrapolate the SNDR")
    slope, offset = np.polyfit(levels[low], sndr[low], 1)
    if slope <= 0:
        raise ValueError("the SNDR does not rise with the input level")
    return offset / slope


def noise_dynamic_range(noise_dbfs):
    """Full scale against the mean in-band noise power of several records at one low input level.

    At low levels the loop's error holds idle tones that wander with the noise, so one record's
    reading scatters by several dB on 65,536 points; the mean power of records that together
    span 2^23 points holds within 0.2 dB."""
    try:
        values = np.asarray(noise_dbfs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the noise readings are not numbers") from None
    if values.ndim != 1 or values.size < 1:
        raise ValueError("the noise readings must be one list of one or more values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a noise reading is not finite")
    return -10 * math.log10(np.mean(10 ** (values / 10)))
