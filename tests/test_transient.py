import numpy as np
import pytest

from measure import transient


def test_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "run.dat"
    np.savetxt(path, np.column_stack([time, 2 * time, time, -time]))
    data = transient.read_wrdata(path, ["a", "b"])
    assert np.allclose(data["a"], 2 * time)
    assert np.allclose(data["b"], -time)


def test_wrdata_wrong_columns(tmp_path):
    path = tmp_path / "run.dat"
    np.savetxt(path, np.zeros((4, 3)))
    with pytest.raises(ValueError):
        transient.read_wrdata(path, ["a", "b"])


def test_wrdata_garbled(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1\nnot a number\n")
    with pytest.raises(ValueError):
        transient.read_wrdata(path, ["a"])


def test_logic_word_weights_and_order():
    time = np.array([0.0, 1.0, 2.0])
    low, high = np.zeros(3), np.full(3, 1.2)
    assert transient.logic_word(time, [high, low, high], 1.2, [0.5, 1.5]).tolist() == [5, 5]
    assert transient.logic_word(time, [low, high, low], 1.2, [1.0]).tolist() == [2]


def test_logic_word_unknown_level():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        transient.logic_word(time, [np.array([0.6, 0.6])], 1.2, [0.5])


def test_sample_outside_run():
    with pytest.raises(ValueError):
        transient.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def test_mean_error_sign_and_scale():
    assert transient.mean_error_fs([12] * 10, 0.5) == pytest.approx(0.0)
    assert transient.mean_error_fs([12] * 10, -0.5) == pytest.approx(1.0)
    assert transient.mean_error_fs([13, 12], 0.5) == pytest.approx(1 / 16)
    assert transient.mean_error_fs([4] * 4, -0.5) == pytest.approx(0.0)


def test_mean_error_rejects_bad_codes():
    with pytest.raises(ValueError):
        transient.mean_error_fs([], 0.5)
    with pytest.raises(ValueError):
        transient.mean_error_fs([17], 0.5)


def test_power_from_sources():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, 1.2)
    current = np.full_like(time, -2e-3)
    assert transient.delivered_power(time, [(volts, current)], 0, 1e-6) == pytest.approx(2.4e-3)
    sink = np.full_like(time, 1e-3)
    assert transient.delivered_power(time, [(volts, current), (volts, sink)], 0, 1e-6) == pytest.approx(1.2e-3)


def test_average_of_a_ramp_over_a_window():
    time = np.linspace(0, 1, 11)
    assert transient.average(time, time, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        transient.average(time, time, 0.5, 2.0)


def test_worst_step_picks_the_largest_either_way():
    assert transient.worst_step([0.0, 0.15, 0.15, 0.0], 0.15) == pytest.approx(1.0)
    assert transient.worst_step([0.0, -0.3, 0.0], 0.15) == pytest.approx(2.0)
    assert transient.worst_step([0.0, 0.03, -0.3], 0.15) == pytest.approx(2.2)
    with pytest.raises(ValueError):
        transient.worst_step([1.0], 0.15)
    with pytest.raises(ValueError):
        transient.worst_step([0.0, float("nan")], 0.15)


def test_peak_while_gate_high():
    value = np.array([5.0, -0.4, 0.3, 9.0])
    gate = np.array([0.0, 1.2, 1.2, 0.0])
    assert transient.peak_while(value, gate, 0.6) == pytest.approx(0.4)
    assert transient.peak_while(-value, gate, 0.6) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        transient.peak_while(value, np.zeros(4), 0.6)


def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert transient.crossings(time, value, 0.25).tolist() == pytest.approx([0.25, 2.25])
    assert transient.crossings(time, value, 0.25, rising=False).tolist() == pytest.approx([1.75, 3.75])


def test_settling_error_sign_and_scale():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.1, 0.2, 0.2])
    assert transient.settling_error(time, value, [1.0], [3.0], 0.05).tolist() == pytest.approx([-2.0])
    assert transient.settling_error(time, -value, [1.0], [3.0], 0.05).tolist() == pytest.approx([2.0])


def test_settling_error_needs_later_hold():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        transient.settling_error(time, time, [2.0], [1.0], 1.0)
    with pytest.raises(ValueError):
        transient.settling_error(time, time, [], [], 1.0)
