import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import thresholds  # noqa: E402

NOMINAL = np.array(thresholds.NOMINAL)


def synthetic(seed=3, gain=0.002):
    generator = np.random.default_rng(seed)
    static = gain * NOMINAL + generator.normal(0, 0.1e-3, 16)
    offset = generator.normal(0, 3.5e-3, 16)
    # thresholds at the comparators' pins: the second state sees y and the taps inverted
    low = NOMINAL + static + offset
    high = -(NOMINAL + static - offset)
    return static, offset, low, high


def test_static_and_offset_are_recovered():
    static, offset, low, high = synthetic()
    result = thresholds.analyse([(0, low), (1, high)])
    assert np.allclose(result["static_v"], static, atol=1e-12)
    assert np.allclose(result["offset_v"], offset, atol=1e-12)
    assert np.allclose(result["states"][0], static + offset, atol=1e-12)
    assert np.allclose(result["states"][1], static - offset, atol=1e-12)


def test_rms_is_taken_after_the_gain():
    static, _, low, high = synthetic(gain=0.01)
    result = thresholds.analyse([(0, low), (1, high)])
    gain = np.dot(static, NOMINAL) / np.dot(NOMINAL, NOMINAL)
    expected = math.sqrt(np.mean((static - gain * NOMINAL) ** 2))
    assert result["static_rms_v"] == pytest.approx(expected, rel=1e-9)
    # a pure gain error leaves nothing
    clean = thresholds.analyse([(0, NOMINAL * 1.003), (1, -NOMINAL * 1.003)])
    assert clean["static_rms_v"] < 1e-12


def test_either_order_of_states():
    _, _, low, high = synthetic(seed=5)
    first = thresholds.analyse([(0, low), (1, high)])
    second = thresholds.analyse([(1, high), (0, low)])
    for key in ("static_v", "offset_v", "states"):
        assert np.allclose(first[key], second[key])
    assert first["static_rms_v"] == second["static_rms_v"]


def test_a_swapped_sign_is_caught():
    _, _, low, high = synthetic()
    with pytest.raises(ValueError, match="swapped sign"):
        thresholds.analyse([(0, low), (1, -high)])
    with pytest.raises(ValueError, match="swapped sign"):
        thresholds.analyse([(1, low), (0, high)])


@pytest.mark.parametrize("records", [
    [(0, NOMINAL)],
    [(0, NOMINAL), (0, NOMINAL)],
    [(0, NOMINAL), (2, -NOMINAL)],
    [(0, NOMINAL[:15]), (1, -NOMINAL)],
    [(0, np.append(NOMINAL[:15], np.nan)), (1, -NOMINAL)],
    [(0, NOMINAL), (1, ["x"] * 16)],
])
def test_garbled_or_missing_input_raises(records):
    with pytest.raises(ValueError):
        thresholds.analyse(records)


class FakeSession:
    """Preamps that null at known pin thresholds, with the bus swapped in the second state."""

    def __init__(self, pins):
        self.pins = pins
        self.offsets = [0.0] * 16
        self.state = 0

    def read(self, at):
        self.state = 0 if at < thresholds.SWAP else 1
        bus = thresholds.BUS if self.state == 0 else -thresholds.BUS
        outputs = [0.3 * math.tanh((bus + self.offsets[k] - self.pins[self.state][k]) / 0.02) for k in range(16)]
        return bus, outputs

    def set_inputs(self, offsets):
        self.offsets = list(offsets)


def test_search_finds_known_thresholds():
    static, offset, low, high = synthetic(seed=7)
    session = FakeSession({0: low, 1: high})
    found = {state: thresholds.search(session, state) for state in (0, 1)}
    assert np.allclose(found[0], low, atol=thresholds.RESOLUTION)
    assert np.allclose(found[1], high, atol=thresholds.RESOLUTION)
    result = thresholds.analyse(found.items())
    assert np.allclose(result["offset_v"], offset, atol=thresholds.RESOLUTION)


class InvertedSession(FakeSession):

    def read(self, at):
        bus, outputs = super().read(at)
        return bus, [-value for value in outputs]


def test_search_raises_on_an_inverted_preamp():
    _, _, low, high = synthetic()
    session = InvertedSession({0: low, 1: high})
    with pytest.raises(thresholds.ThresholdError):
        thresholds.search(session, 0)
