import pytest

from measure.bisect import TripSearch, trip_point


def comparator(threshold):
    return lambda vin: vin > threshold


class Latch:
    """Comparator whose threshold moves towards repeating its last decision."""

    def __init__(self, threshold, hysteresis):
        self.threshold = threshold
        self.hysteresis = hysteresis
        self.state = False

    def __call__(self, vin):
        shift = -self.hysteresis if self.state else self.hysteresis
        self.state = vin > self.threshold + shift
        return self.state


def test_finds_a_known_threshold():
    assert trip_point(comparator(3.7e-3), -0.05, 0.05, 1e-5) == pytest.approx(3.7e-3, abs=1e-5)


def test_keeps_the_sign_of_a_negative_threshold():
    assert trip_point(comparator(-12.5e-3), -0.05, 0.05, 1e-5) == pytest.approx(-12.5e-3, abs=1e-5)


def test_threshold_near_either_end():
    assert trip_point(comparator(0.049), -0.05, 0.05, 1e-5) == pytest.approx(0.049, abs=1e-5)
    assert trip_point(comparator(-0.049), -0.05, 0.05, 1e-5) == pytest.approx(-0.049, abs=1e-5)


def test_decision_that_never_flips_raises():
    with pytest.raises(ValueError):
        trip_point(lambda vin: False, -0.05, 0.05, 1e-4)
    with pytest.raises(ValueError):
        trip_point(lambda vin: True, -0.05, 0.05, 1e-4)


def test_threshold_outside_the_window_raises():
    with pytest.raises(ValueError):
        trip_point(comparator(0.06), -0.05, 0.05, 1e-4)
    with pytest.raises(ValueError):
        trip_point(comparator(-0.06), -0.05, 0.05, 1e-4)


def test_inverted_decision_raises():
    with pytest.raises(ValueError):
        trip_point(lambda vin: vin < 0.01, -0.05, 0.05, 1e-4)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        trip_point(comparator(0.0), 0.05, -0.05, 1e-4)
    with pytest.raises(ValueError):
        trip_point(comparator(0.0), -0.05, 0.05, 0.0)
    with pytest.raises(ValueError):
        trip_point(comparator(0.0), float("nan"), 0.05, 1e-4)
    with pytest.raises(ValueError):
        trip_point(comparator(0.0), -0.05, 0.05, float("nan"))
    with pytest.raises(TypeError):
        trip_point(lambda vin: 1.0, -0.05, 0.05, 1e-4)
    with pytest.raises(TypeError):
        trip_point(lambda vin: None, -0.05, 0.05, 1e-4)


def test_hysteresis_above_the_resolution_raises():
    with pytest.raises(ValueError):
        trip_point(Latch(3.7e-3, 0.3e-3), -0.05, 0.05, 0.1e-3)
    with pytest.raises(ValueError):
        trip_point(Latch(-3.7e-3, -0.3e-3), -0.05, 0.05, 0.1e-3)


def test_hysteresis_below_the_resolution_passes():
    assert trip_point(Latch(3.7e-3, 0.02e-3), -0.05, 0.05, 0.1e-3) == pytest.approx(3.7e-3, abs=0.1e-3)


def test_number_of_decisions():
    calls = []

    def decision(vin):
        calls.append(vin)
        return vin > 0.0123

    trip_point(decision, -0.05, 0.05, 0.1e-3)
    assert len(calls) == 10 + 4
    assert TripSearch(-0.05, 0.05, 0.1e-3).length == len(calls)


def test_searches_in_lockstep():
    thresholds = [1.3e-3, -7.9e-3]
    searches = [TripSearch(-0.05, 0.05, 0.1e-3) for _ in thresholds]
    rounds = 0
    while True:
        inputs = [search.next_input() for search in searches]
        if inputs[0] is None:
            assert inputs == [None, None]
            break
        for search, threshold, vin in zip(searches, thresholds, inputs):
            search.record(vin > threshold)
        rounds += 1
    assert rounds == searches[0].length
    for search, threshold in zip(searches, thresholds):
        assert search.trip == pytest.approx(threshold, abs=0.1e-3)


def test_out_of_order_use_raises():
    search = TripSearch(-0.05, 0.05, 0.1e-3)
    with pytest.raises(RuntimeError):
        search.record(True)
    search.next_input()
    with pytest.raises(RuntimeError):
        search.next_input()
    with pytest.raises(RuntimeError):
        search.trip
