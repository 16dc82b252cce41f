import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import run as model  # noqa: E402
from model import sfdr_budget  # noqa: E402
from model.wrap import net_wrap_error  # noqa: E402

NOMINAL = Path(__file__).parent / "cases" / "nominal.params"


@pytest.fixture()
def pair():
    plain = model.read_params(NOMINAL)
    plain.update(estimated=[], wrap_error_up_units=-0.012, wrap_error_down_units=0.013)
    plain["cw_f"] = float(np.sum(plain["cu_f"])) * 1.0005
    sample = dict(plain, estimated=["wrap_error_up_units", "wrap_error_down_units"])
    sample["cw_f"] = float(np.sum(sample["cu_f"])) * 0.9993
    return plain, sample


def net(params):
    return net_wrap_error(params["wrap_error_up_units"], params["wrap_error_down_units"], sfdr_budget.cw_ratio(params))


def test_wrap_parts_leave_the_other_part(pair):
    plain, sample = pair
    random = 16 * (0.9993 - 1.0005)
    systematic = (-0.012 - 0.013) / 2 + 16 * 0.0005
    assert net(sample) == pytest.approx(systematic + random)
    left = {**sample, **sfdr_budget.without_systematic_wrap(sample, plain)}
    assert net(left) == pytest.approx(random)
    assert left["wrap_error_up_units"] + left["wrap_error_down_units"] == pytest.approx(0.001)
    left = {**sample, **sfdr_budget.without_random_wrap(sample, plain)}
    assert net(left) == pytest.approx(systematic)


def test_static_thresholds_keep_their_gain(pair):
    _, sample = pair
    levels = (np.arange(16) - 7.5) * sample["vref_v"] / 16
    static = 0.004 * levels + 1e-4 * np.sin(np.arange(16))
    changed = sfdr_budget.without_static_beyond_gain({**sample, "threshold_static_v": static.tolist()})
    gain = np.dot(static, levels) / np.dot(levels, levels)
    assert np.allclose(changed["threshold_static_v"], gain * levels, atol=1e-15)
    assert gain == pytest.approx(0.004, abs=2e-4)


def test_mismatch_removal_keeps_the_array(pair):
    _, sample = pair
    changed = sfdr_budget.without_mismatch(sample)
    assert np.sum(changed["cu_f"]) == pytest.approx(np.sum(sample["cu_f"]))
    assert np.ptp(changed["cu_f"]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_lowest_sfdr(order):
    found = [{"sfdr_dbc": 84.0, "name": "a"}, {"sfdr_dbc": 81.5, "name": "b"}, {"sfdr_dbc": 89.0, "name": "c"}]
    assert sfdr_budget.worst(found[::order])["name"] == "b"
    with pytest.raises(ValueError):
        sfdr_budget.worst([])


def test_harmonics_are_named():
    points = 1 << 20
    tone = 10411 * model.FS_HZ / points
    assert sfdr_budget.harmonic(3 * tone, tone, points) == "HD3"
    assert sfdr_budget.harmonic(2 * tone, tone, points) == "HD2"
    assert sfdr_budget.harmonic(2 * tone + model.FS_HZ / points, tone, points) == "no"


def test_sample_seed_from_its_folder():
    assert sfdr_budget.seed_of(Path("x/ss_cold_sample_5/model.params")) == 5
    assert sfdr_budget.seed_of(Path("x/ss_cold/model.params")) == 1


def test_corners_need_a_plain_run(tmp_path, pair):
    plain, sample = pair
    model.write_params(tmp_path / "sample.params", sample)
    with pytest.raises(ValueError, match="no plain run"):
        sfdr_budget.corners([tmp_path / "sample.params"])
    model.write_params(tmp_path / "plain.params", plain)
    with pytest.raises(ValueError, match="no sampled run"):
        sfdr_budget.corners([tmp_path / "plain.params"])
    table = sfdr_budget.corners([tmp_path / "plain.params", tmp_path / "sample.params"])
    assert len(table["tt"]["samples"]) == 1


def test_both_wrap_parts_removed_leave_no_net_error(pair):
    plain, sample = pair
    rows = {source: changes for source, changes, _ in sfdr_budget.removals(sample, plain)}
    both = {**sample, **rows["net wrap error and static thresholds beyond their gain"]}
    assert net(both) == pytest.approx(0.0, abs=1e-12)
    assert rows["none"] == {}


@pytest.mark.parametrize("code", [5, -3])
def test_trim_residual_row_leaves_no_net_error_at_the_code(pair, code):
    plain, sample = pair
    rows = {source: changes for source, changes, _ in sfdr_budget.removals(sample, plain, code)}
    left = {**sample, **rows[sfdr_budget.LEFT_AFTER_TRIM]}
    assert net(left) + code * sample["trim_step_units"] == pytest.approx(0.0, abs=1e-12)
    assert net(left) == pytest.approx(-code * 0.002)
    assert left["wrap_error_up_units"] + left["wrap_error_down_units"] == pytest.approx(0.001)
    assert sfdr_budget.LEFT_AFTER_TRIM not in {source for source, _, _ in sfdr_budget.removals(sample, plain)}
