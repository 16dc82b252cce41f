import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402
from model import run as model  # noqa: E402
from model import trim  # noqa: E402
from model.wrap import net_wrap_error  # noqa: E402

NOMINAL = Path(__file__).parent / "cases" / "nominal.params"

# the sampled runs' noise at ss_cold, rounded up
CORNER_NOISE = {"noise_input_vrms": 300e-6, "noise_quantizer_vrms": 500e-6}


@pytest.fixture(scope="module")
def nominal():
    return model.read_params(NOMINAL)


def with_net(folder, params, net, **changes):
    """The nominal case with carry errors that make its net wrap error net units."""
    ratio = params["cw_f"] / float(np.sum(params["cu_f"]))
    half = net - 16 * (ratio - 1)
    changed = {**params, "wrap_error_up_units": half, "wrap_error_down_units": -half, **changes}
    assert net_wrap_error(half, -half, ratio) == pytest.approx(net)
    path = Path(folder) / "planted.params"
    model.write_params(path, changed)
    return path


# model

@pytest.mark.parametrize("code", [12, -12])
def test_trim_acts_as_a_cw_error(tmp_path, nominal, code):
    """code * step adds to the net wrap error, so it pulls the mean code by -code * step / 16 of
    the input, as a Cw of that excess does."""
    step = 0.015
    level = 0.45
    path = with_net(tmp_path, nominal, 0.0, trim_step_units=step)
    plain = model.run(path, tmp_path / "plain", 1 << 14, dc_fs=level, noise=False)
    trimmed = model.run(path, tmp_path / "trimmed", 1 << 14, dc_fs=level, noise=False, trim=code)
    shift = -code * step * level / 16
    assert np.mean(trimmed[64:] - plain[64:]) / 8 == pytest.approx(shift, abs=4e-4)


def test_trim_cancels_a_planted_error(tmp_path, nominal):
    path = with_net(tmp_path, nominal, 0.045, trim_step_units=0.003)
    points = 1 << 18
    frequency = spectrum.coherent_frequency(699e3, points, model.FS_HZ)
    found = {}
    for code in (0, -15, 15):
        codes = model.run(path, tmp_path / str(code), points, amplitude_fs=0.5, frequency_hz=frequency, trim=code)
        found[code] = spectrum.analyse(codes, tone_hz=frequency)["sfdr_dbc"]
    assert found[-15] > found[0] + 6
    assert found[15] < found[0] - 2


def test_carries_belong_to_the_codes(tmp_path):
    codes, carries = model.run(NOMINAL, tmp_path, 1 << 14, amplitude_fs=0.9, frequency_hz=699e3, carries=True)
    accumulator = np.cumsum(codes - 16 * carries)
    assert accumulator.min() == 0 and accumulator.max() == 15
    assert np.count_nonzero(carries == 1) > 1000 and np.count_nonzero(carries == -1) > 1000
    assert not np.any(carries[codes <= 0] == 1) and not np.any(carries[codes >= 0] == -1)
    _, none = model.run(NOMINAL, tmp_path, 1 << 12, amplitude_fs=0.9, frequency_hz=699e3, dem="off", carries=True)
    assert not none.any()


def test_trim_code_out_of_range_fails(tmp_path):
    for code in (model.TRIM_HIGH + 1, model.TRIM_LOW - 1, 0.5):
        with pytest.raises(ValueError):
            model.run(NOMINAL, tmp_path, 64, trim=code)
    folder = tmp_path / "run"
    folder.mkdir()
    result = subprocess.run([str(model.BINARY), f"+params={NOMINAL}", f"+codes={folder / 'codes.txt'}", "+cycles=8",
                             "+trim=16"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+trim must lie between" in result.stdout + result.stderr


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("trim_step_units = 0.002\n", ""),
    lambda text: text.replace("trim_step_units = 0.002", "trim_step_units = -0.002"),
    lambda text: text.replace("trim_step_units = 0.002", "trim_step_units = 2 mu"),
])
def test_garbled_trim_step_fails_in_python(tmp_path, edit):
    path = tmp_path / "garbled.params"
    path.write_text(edit(NOMINAL.read_text()))
    with pytest.raises(ValueError):
        model.read_params(path)


def test_missing_or_garbled_carries_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_carries(tmp_path / "none.txt")
    path = tmp_path / "carries.txt"
    for text in ("0\n1\nx\n", "0\n2\n", ""):
        path.write_text(text)
        with pytest.raises(ValueError):
            model.read_carries(path)
    path.write_text("0\n1\n-1\n")
    with pytest.raises(ValueError):
        model.read_carries(path, 4)


# start-up measurement

@pytest.mark.parametrize("net", [0.015, -0.015])
def test_estimate_finds_the_planted_error(tmp_path, nominal, net):
    path = with_net(tmp_path, nominal, net, **CORNER_NOISE)
    codes, carries = model.run(path, tmp_path, trim.RECORD, dc_fs=trim.TEST_DC_FS, seed=3, carries=True)
    assert trim.wrap_error_estimate(codes, carries) == pytest.approx(net, abs=0.0015)


@pytest.mark.parametrize("net, seed", [(0.015, 1), (-0.015, 2)])
def test_foreground_chooses_the_nearest_code(tmp_path, nominal, net, seed):
    """Within one code of -net / step, with the step found from the two probes."""
    path = with_net(tmp_path, nominal, net, **CORNER_NOISE)
    found = trim.foreground(path, tmp_path, seed=seed)
    assert abs(found["code"] + net / nominal["trim_step_units"]) <= 1
    assert found["step_units"] == pytest.approx(nominal["trim_step_units"], rel=0.1)
    assert found["untrimmed_units"] == pytest.approx(net, abs=0.0015)
    assert set(found["probes"]) == set(trim.PROBE_CODES)


def test_a_fifteen_unit_wrap_is_beyond_the_trim(tmp_path, nominal):
    """Cw one unit short: the measurement takes the end of the range, and SNDR stays low."""
    path = with_net(tmp_path, nominal, -1.0)
    found = trim.foreground(path, tmp_path, seed=1)
    assert found["code"] == model.TRIM_HIGH
    assert found["untrimmed_units"] == pytest.approx(-1.0, abs=0.1)
    points = 1 << 18
    frequency = spectrum.coherent_frequency(699e3, points, model.FS_HZ)
    codes = model.run(path, tmp_path / "tone", points, amplitude_fs=0.5, frequency_hz=frequency, trim=found["code"])
    assert spectrum.analyse(codes, tone_hz=frequency)["sndr_db"] < 55


@pytest.mark.parametrize("order", [1, -1])
def test_zero_of_the_line(order):
    probes = [(-8, -0.001), (8, 0.031)]
    found = trim.zero_code(dict(probes[::order]))
    assert found["zero_code"] == pytest.approx(-7.5)
    assert found["code"] in (-7, -8)
    assert found["step_units"] == pytest.approx(0.002)
    assert found["untrimmed_units"] == pytest.approx(0.015)
    assert trim.zero_code({-8: -0.0266, 8: 0.0054})["code"] == 5
    assert trim.zero_code({-8: -0.09, 8: -0.058})["code"] == model.TRIM_HIGH
    assert trim.zero_code({-8: 0.05, 8: 0.082})["code"] == model.TRIM_LOW


@pytest.mark.parametrize("probes", [{-8: 0.01, 8: 0.01}, {-8: float("nan"), 8: 0.01}, {8: 0.01}, {}])
def test_zero_of_a_bad_line_fails(probes):
    with pytest.raises(ValueError):
        trim.zero_code(probes)


def test_garbled_record_fails(tmp_path, nominal):
    codes, carries = model.run(NOMINAL, tmp_path, 1 << 15, dc_fs=trim.TEST_DC_FS, carries=True)
    assert np.isfinite(trim.wrap_error_estimate(codes, carries))
    bad = carries.copy()
    bad[5000] = 2
    garbled = [
        (codes, np.roll(carries, 1)),
        (codes[:-1], carries),
        (codes, bad),
        (np.where(codes == 1, 9, codes), carries),
        (codes + 0.5, carries),
        (codes[:4096], carries[:4096]),
        (np.zeros_like(codes), np.zeros_like(carries)),
        (None, carries),
    ]
    for garbled_codes, garbled_carries in garbled:
        with pytest.raises(ValueError):
            trim.wrap_error_estimate(garbled_codes, garbled_carries)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.foreground(tmp_path / "none.params", tmp_path)


def test_step_from_the_estimates():
    table = {"tt": {"trim_step_units": 0.0021}, "ss_cold": {}}
    assert trim.trim_step("tt", table) == 0.0021
    with pytest.raises(ValueError):
        trim.trim_step("ss_cold", table)
    with pytest.raises(ValueError):
        trim.trim_step("ff_cold", table)


def test_one_trim_range():
    # the model testbench's own check of +trim holds the range of model/run.py, which the circuit's five
    # lines set
    bench = (Path(__file__).resolve().parents[1] / "model" / "dsm_bench.sv").read_text()
    limits = dict(re.findall(r"localparam int (TRIM_LOW|TRIM_HIGH) = (-?\d+);", bench))
    assert {name: int(value) for name, value in limits.items()} == {"TRIM_LOW": model.TRIM_LOW,
                                                                    "TRIM_HIGH": model.TRIM_HIGH}
    assert (model.TRIM_LOW, model.TRIM_HIGH) == (-15, 15)
