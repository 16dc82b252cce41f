import numpy as np


def _check(frequency, response):
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 3:
        raise ValueError("need matching frequency and response vectors of three points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and every value must be finite")
    return frequency, response


def dc_gain_db(frequency, response):
    frequency, response = _check(frequency, response)
    return 20 * np.log10(abs(response[0]))


def unity_frequency(frequency, response):
    """First frequency where the magnitude falls through one, interpolated on log axes."""
    frequency, response = _check(frequency, response)
    magnitude = np.log10(np.abs(response))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("the magnitude never falls through one")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    return 10 ** (np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k]))


def phase_margin_deg(frequency, loop_gain):
    """180 degrees plus the phase of the loop gain where it falls through one. The loop gain is
    taken with the sign that makes it positive at low frequency, so negative feedback reads as
    a phase near zero there."""
    frequency, loop_gain = _check(frequency, loop_gain)
    if loop_gain[0].real <= 0 or abs(np.angle(loop_gain[0], deg=True)) > 45:
        raise ValueError("the loop gain is not positive at the lowest frequency; check its sign")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossing = unity_frequency(frequency, loop_gain)
    return 180 + np.interp(np.log10(crossing), np.log10(frequency), phase)
