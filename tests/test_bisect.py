import pytest

from measure.bisect import trip_point


def comparator(threshold):
    return lambda vin: vin > threshold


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
    with pytest.raises(TypeError):
        trip_point(lambda vin: 1.0, -0.05, 0.05, 1e-4)


def test_number_of_decisions():
    calls = []

    def decision(vin):
        calls.append(vin)
        return vin > 0.0123

    trip_point(decision, -0.05, 0.05, 0.1e-3)
    assert len(calls) == 2 + 10
