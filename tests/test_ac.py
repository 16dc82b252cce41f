import numpy as np
import pytest
from scipy.optimize import brentq

from measure import ac

FREQUENCY = np.logspace(2, 11, 901)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def expected_margin(gain, first, second):
    magnitude = lambda f: gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) - 1
    unity = brentq(magnitude, first, 1e12)
    return unity, 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


@pytest.mark.parametrize("gain, first, second", [(1000, 1e5, 3e8), (1000, 1e5, 5e7), (3000, 2e4, 2e8)])
def test_two_pole_margin(gain, first, second):
    unity, margin = expected_margin(gain, first, second)
    response = two_pole(gain, first, second)
    assert ac.unity_frequency(FREQUENCY, response) == pytest.approx(unity, rel=0.01)
    assert ac.phase_margin_deg(FREQUENCY, response) == pytest.approx(margin, abs=0.5)
    assert ac.dc_gain_db(FREQUENCY, response) == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_margin_tells_poles_apart():
    close = ac.phase_margin_deg(FREQUENCY, two_pole(1000, 1e5, 5e7))
    far = ac.phase_margin_deg(FREQUENCY, two_pole(1000, 1e5, 3e8))
    assert far - close > 20


def test_inverted_loop_gain_fails():
    with pytest.raises(ValueError):
        ac.phase_margin_deg(FREQUENCY, -two_pole(1000, 1e5, 3e8))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        ac.unity_frequency(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_garbled_input_fails():
    response = two_pole(1000, 1e5, 3e8)
    response[10] = np.nan
    with pytest.raises(ValueError):
        ac.phase_margin_deg(FREQUENCY, response)
    with pytest.raises(ValueError):
        ac.dc_gain_db(FREQUENCY[:5], response)
