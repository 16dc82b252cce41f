import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402
from model import modes  # noqa: E402
from model import run as model  # noqa: E402
from model import wrap  # noqa: E402

NOMINAL = Path(__file__).parent / "cases" / "nominal.params"
FS = 70.4e6
OSR = 16


@pytest.fixture(scope="module")
def nominal():
    return model.read_params(NOMINAL)


def variant(folder, params, **changes):
    path = Path(folder) / "variant.params"
    model.write_params(path, {**params, **changes})
    return path


def tone(points, amplitude=0.5):
    return {"amplitude_fs": amplitude, "frequency_hz": spectrum.coherent_frequency(699e3, points, FS)}


# parameter file

def test_nominal_file_reads_back(tmp_path, nominal):
    path = variant(tmp_path, nominal)
    assert model.read_params(path) == nominal
    assert len(nominal["cu_f"]) == 16


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cf1_f = 3.2e-13\n", ""), "no value for cf1_f"),
    (lambda text: text.replace("cf1_f = 3.2e-13", "cf1_f = 3.2e-13x"), "unreadable"),
    (lambda text: text.replace("cf1_f = 3.2e-13", "cf1_f = "), "holds 0 values"),
    (lambda text: text.replace("cs_f = 6.4e-13", "cs_f = 6.4e-13, 1e-15"), "holds 2 values"),
    (lambda text: text.replace("cu_f = ", "cu_f = 4e-14, "), "holds 17 values"),
    (lambda text: text.replace("cu_f = 4.0", "cu_f = , 4.0"), "unreadable"),
    (lambda text: text + "cf1_f = 3.2e-13\n", "given twice"),
    (lambda text: text + "cf3_f = 3.2e-13\n", "unknown name"),
    (lambda text: text + "garbage\n", "no 'name = value'"),
    (lambda text: text.replace("vref_v = 0.6", "vref_v = -0.6"), "must be positive"),
    (lambda text: text.replace("ota1_in_v = -0.001, -0.00095", "ota1_in_v = -0.001, -0.00105"), "does not rise"),
    (lambda text: text.replace("estimated = vref_v", "estimated = vref"), "unknown parameter"),
    (lambda text: text.replace("trim_step_units = 0.002\n", ""), "no value for trim_step_units"),
    (lambda text: text.replace("trim_step_units = 0.002", "trim_step_units = -0.002"), "must be positive"),
    (lambda text: text.replace("trim_step_units = 0.002", "trim_step_units = 2 mu"), "unreadable"),
    (lambda text: text.replace("idle_charge_units = 0.0\n", ""), "no value for idle_charge_units"),
    (lambda text: text.replace("idle_charge_units = 0.0", "idle_charge_units = nan"), "unreadable"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    text = NOMINAL.read_text()
    garbled = edit(text)
    assert garbled != text
    path = tmp_path / "garbled.params"
    path.write_text(garbled)
    with pytest.raises(RuntimeError, match=message):
        model.run(path, tmp_path / "run", 64)


def test_garbled_parameter_file_fails_in_python(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(NOMINAL.read_text().replace("cs_f = 6.4e-13", "cs_f = six"))
    with pytest.raises(ValueError):
        model.read_params(path)
    path.write_text(NOMINAL.read_text().replace("cs_f = 6.4e-13\n", ""))
    with pytest.raises(ValueError):
        model.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.run(tmp_path / "none.params", tmp_path / "run", 64)
    # the binary checks on its own too
    folder = tmp_path / "run"
    folder.mkdir()
    result = subprocess.run([str(model.BINARY), f"+params={tmp_path / 'none.params'}",
                             f"+codes={folder / 'codes.txt'}", "+cycles=8"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot be opened" in result.stdout + result.stderr


def test_missing_or_garbled_codes_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_codes(tmp_path / "none.txt")
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\nx\n")
    with pytest.raises(ValueError):
        model.read_codes(path)
    path.write_text("1\n9\n")
    with pytest.raises(ValueError):
        model.read_codes(path)
    path.write_text("1\n2\n")
    with pytest.raises(ValueError):
        model.read_codes(path, 3)


# ideal loop

def test_ideal_loop_has_second_order_ntf(tmp_path):
    """v/8 = (2 - z^-1) ua + (1 - z^-1)^2 (u + e), with e the quantizer's error, sample by sample."""
    trace = model.run(NOMINAL, tmp_path, 1 << 14, ideal=True, trace=True, **tone(1 << 14))
    code, _, _, y, u, ua = trace.T
    error = code / 8 - y

    def delayed(x, k):
        return np.concatenate([np.zeros(k), x[:-k]])

    second = error - 2 * delayed(error, 1) + delayed(error, 2)
    expected = 2 * ua - delayed(ua, 1) + u - 2 * delayed(u, 1) + delayed(u, 2) + second
    assert np.max(np.abs(code / 8 - expected)) < 1e-9
    assert np.max(np.abs(error)) <= 1 / 16 + 1e-12
    assert np.std(second) > 0.5 * np.std(error)


def test_ideal_quantization_noise_matches_textbook(tmp_path):
    points = 1 << 20
    codes = model.run(NOMINAL, tmp_path, points, ideal=True, **tone(points))
    result = spectrum.analyse(codes, tone_hz=tone(points)["frequency_hz"])
    step = 1 / 8
    textbook = 10 * math.log10(step ** 2 / 12 * math.pi ** 4 / (5 * OSR ** 5) / 0.5)
    assert textbook == pytest.approx(-73.15, abs=0.01)
    assert result["noise_dbfs"] == pytest.approx(textbook, abs=1.0)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_error_spectrum_follows_ntf(tmp_path):
    """Output less the STF's share of the input, in octave bands, against |1 - z^-1|^4 times the
    quantizer error's own spectrum."""
    points = 1 << 16
    trace = model.run(NOMINAL, tmp_path, points, ideal=True, trace=True, **tone(points, 0.3))
    code, _, _, y, u, ua = trace.T

    def delayed(x, k):
        return np.concatenate([np.zeros(k), x[:-k]])

    signal = 2 * ua - delayed(ua, 1) + u - 2 * delayed(u, 1) + delayed(u, 2)
    shape = spectrum.window(points)
    shaped = np.abs(np.fft.rfft((code / 8 - signal) * shape)) ** 2
    white = np.abs(np.fft.rfft((code / 8 - y) * shape)) ** 2
    frequency = np.arange(white.size) / points
    ntf = np.abs(1 - np.exp(-2j * np.pi * frequency)) ** 4
    for low, high in [(1 / 256, 1 / 128), (1 / 64, 1 / 32), (1 / 8, 1 / 4)]:
        band = (frequency >= low) & (frequency < high)
        assert shaped[band].sum() / (white[band] * ntf[band]).sum() == pytest.approx(1, rel=0.05)


def test_dynamic_range_follows_the_input_noise(tmp_path, nominal):
    """Input noise of 3 mV a sample puts 1/16 of its power in band, 55.05 dB below a full-scale
    sine, and the loop's quantization noise (-73 dBFS) adds 0.07 dB. Sixteen records of 2^16
    points and four of 2^18 must read it alike."""
    sigma = 3e-3
    path = variant(tmp_path, nominal, noise_input_vrms=sigma, noise_quantizer_vrms=0.0, wrap_error_up_units=0.0,
                   wrap_error_down_units=0.0, threshold_static_v=[0.0] * 16, threshold_offset_v=[0.0] * 16)
    expected = -10 * math.log10(sigma ** 2 / OSR / (nominal["vref_v"] ** 2 / 2) + 10 ** (-73 / 10))
    found = {}
    for points, seeds in ((1 << 16, 16), (1 << 18, 4)):
        readings = []
        for seed in range(1, seeds + 1):
            codes = model.run(path, tmp_path / f"{points}_{seed}", points, seed=seed, **tone(points, 10 ** (-70 / 20)))
            readings.append(spectrum.analyse(codes, tone_hz=tone(points)["frequency_hz"])["noise_dbfs"])
        found[points] = spectrum.noise_dynamic_range(readings)
    assert found[1 << 16] == pytest.approx(expected, abs=0.3)
    assert found[1 << 18] == pytest.approx(expected, abs=0.3)


# normal operation

@pytest.mark.parametrize("level", [0.3, -0.45])
def test_dc_input_gives_mean_code(tmp_path, nominal, level):
    ideal = model.run(NOMINAL, tmp_path, 1 << 14, dc_fs=level, ideal=True)
    path = variant(tmp_path, nominal, wrap_error_up_units=0.0, wrap_error_down_units=0.0)
    codes = model.run(path, tmp_path, 1 << 14, dc_fs=level)
    assert np.mean(ideal[64:]) / 8 == pytest.approx(level, abs=2e-4)
    assert np.mean(codes[64:]) / 8 == pytest.approx(level, abs=5e-4)


@pytest.mark.parametrize("level, up, down", [(-0.45, 0.0, -0.2), (0.45, 0.2, 0.0), (0.45, 0.0, -0.2)])
def test_wrap_error_moves_the_mean_code(tmp_path, nominal, level, up, down):
    """A carry every 16 / |v| cycles, each with its own extra feedback charge in units of a positive code."""
    path = variant(tmp_path, nominal, wrap_error_up_units=up, wrap_error_down_units=down)
    codes = model.run(path, tmp_path, 1 << 14, dc_fs=level, noise=False)
    error = up if level > 0 else down
    shift = -error * abs(level) * 8 / 16 / 8
    assert np.mean(codes[64:]) / 8 - level == pytest.approx(shift, abs=5e-4)


@pytest.mark.parametrize("level", [0.45, -0.45])
@pytest.mark.parametrize("net", [0.2, -0.2])
def test_net_wrap_error_is_a_cw_error(tmp_path, nominal, level, net):
    """A positive net error acts as a Cw too large, a gain error that pulls the mean code towards
    zero by net / 16 of the input, alike whether it comes from Cw or from the carry errors."""
    array = float(np.sum(nominal["cu_f"]))
    cases = {"ratio": {"cw_f": array * (1 + net / 16), "wrap_error_up_units": 0.0, "wrap_error_down_units": 0.0},
             "carries": {"cw_f": array, "wrap_error_up_units": net, "wrap_error_down_units": -net}}
    shift = -net * level / 16
    for name, changes in cases.items():
        ratio = changes["cw_f"] / array
        assert wrap.net_wrap_error(changes["wrap_error_up_units"], changes["wrap_error_down_units"],
                                   ratio) == pytest.approx(net)
        path = variant(tmp_path, nominal, **changes)
        codes = model.run(path, tmp_path / name, 1 << 14, dc_fs=level, noise=False)
        assert np.mean(codes[64:]) / 8 - level == pytest.approx(shift, abs=5e-4), name


@pytest.mark.parametrize("level", [0.3, -0.45])
@pytest.mark.parametrize("idle", [-0.2, 0.12])
def test_idle_charge_moves_the_mean_code(tmp_path, nominal, level, idle):
    """A unit's charge counts as positive, so an idle charge of -q units a cycle acts as an input of +q codes."""
    path = variant(tmp_path, nominal, idle_charge_units=idle, wrap_error_up_units=0.0, wrap_error_down_units=0.0)
    codes = model.run(path, tmp_path, 1 << 14, dc_fs=level, noise=False)
    assert np.mean(codes[64:]) - 8 * level == pytest.approx(-idle, abs=4e-3)
    ideal = model.run(path, tmp_path / "ideal", 1 << 14, dc_fs=level, ideal=True)
    assert np.mean(ideal[64:]) - 8 * level == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("offset", [0.5e-3, -0.3e-3])
def test_ota1_offset_moves_the_mean_code(tmp_path, nominal, offset):
    """Cs and Cw leave the summing node at -offset each cycle, an input of -2 * offset."""
    inputs = np.array(nominal["ota1_in_v"]) + offset
    path = variant(tmp_path, nominal, ota1_in_v=inputs.tolist(), wrap_error_up_units=0.0, wrap_error_down_units=0.0)
    codes = model.run(path, tmp_path, 1 << 14, dc_fs=0.3, noise=False)
    assert np.mean(codes[64:]) / 8 - 0.3 == pytest.approx(-2 * offset / nominal["vref_v"], abs=2e-4)


def test_ota2_settles_linearly_then_slews(tmp_path, nominal):
    """First step of y after reset at a DC input of 0.1 FS: from the u feed-forward (0.1) to 0.3 FS."""
    beta = nominal["cf2_f"] / (nominal["cf2_f"] + nominal["cs2_f"] + nominal["cx_f"] + nominal["cuf_f"])
    tau = nominal["ota2_cload_f"] / (beta * nominal["ota2_gm_s"])

    def first_y(**changes):
        path = variant(tmp_path, nominal, **changes)
        return model.run(path, tmp_path, 4, dc_fs=0.1, noise=False, trace=True)[0, 3]

    settled = first_y(settle2_s=1e-6)
    start = 0.1 * nominal["cuf_f"] / nominal["cf2_f"] * 2
    assert settled == pytest.approx(0.3, abs=3e-3)
    assert first_y(settle2_s=tau) == pytest.approx(settled - (settled - start) / math.e, abs=1e-3)
    slewed = start + 20e-6 / nominal["ota2_cload_f"] * tau / (nominal["vref_v"] / 2)
    assert first_y(settle2_s=tau, ota2_islew_a=20e-6) == pytest.approx(slewed, abs=1e-3)


def test_code_agrees_with_comparators(tmp_path):
    trace = model.run(NOMINAL, tmp_path, 1 << 14, trace=True, **tone(1 << 14, 0.9))
    code, count, chop, _, _, _ = trace.T
    assert np.array_equal(code, count)
    assert 0.45 < chop.mean() < 0.55
    assert code.min() == -8 and code.max() == 8


def test_noise_is_seeded(tmp_path):
    first = model.run(NOMINAL, tmp_path, 4096, seed=5, **tone(4096))
    again = model.run(NOMINAL, tmp_path, 4096, seed=5, **tone(4096))
    other = model.run(NOMINAL, tmp_path, 4096, seed=6, **tone(4096))
    quiet = model.run(NOMINAL, tmp_path, 4096, seed=5, noise=False, **tone(4096))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)


@pytest.mark.parametrize("kind", ["swap", "step"])
def test_swap_and_step_thresholds_act_on_their_cycles(tmp_path, nominal, kind):
    """Thresholds shrunk by 0.4 LSB on swap cycles only, or by 0.2 LSB for each nominal threshold
    that y crossed since the last decision (measured at a step of two codes)."""
    lsb = nominal["vref_v"] / 16
    levels = (np.arange(16) - 7.5) * lsb
    shrink = -0.4 * lsb * np.sign(levels)
    changes = {"threshold_static_v": [0.0] * 16, "threshold_offset_v": [0.0] * 16, "wrap_error_up_units": 0.0,
               "wrap_error_down_units": 0.0}
    if kind == "swap":
        changes["threshold_swap_v"] = shrink.tolist()
    else:
        changes.update(threshold_step_v=shrink.tolist(), threshold_step_codes=2.0)
    path = variant(tmp_path, nominal, **changes)
    trace = model.run(path, tmp_path, 1 << 14, noise=False, trace=True, **tone(1 << 14, 0.7))
    count, chop, y = trace[:, 1] + 8, trace[:, 2], trace[:, 3] * nominal["vref_v"] / 2

    swapped = chop[1:] != chop[:-1]
    crossed = np.sum((y[:-1, None] > levels) != (y[1:, None] > levels), axis=1)
    if kind == "swap":
        thresholds = levels + np.where(swapped[:, None], shrink, 0.0)
    else:
        thresholds = levels + shrink * crossed[:, None] / 2
    expected = np.sum(y[1:, None] > thresholds, axis=1)
    clear = np.all(np.abs(y[1:, None] - thresholds) > 1e-9, axis=1)
    assert clear.mean() > 0.99
    assert np.array_equal(count[1:][clear], expected[clear])
    moved = expected != np.sum(y[1:, None] > levels, axis=1)
    assert moved.mean() > 0.05


# element matching and chopping

def test_chop_alone_changes_nothing_without_offsets(tmp_path, nominal):
    path = variant(tmp_path, nominal, threshold_offset_v=[0.0] * 16, estimated=[])
    chopped = model.run(path, tmp_path, 4096, **tone(4096))
    plain = model.run(path, tmp_path, 4096, chop=False, **tone(4096))
    assert np.array_equal(chopped, plain)


def test_ns_dem_removes_mismatch_harmonics(tmp_path, nominal):
    units = 40e-15 * (1 + 0.01 * np.array([3, -2, 1, -1, 2, -3, 0, 1, -2, 2, -1, 3, -2, 0, 1, -2]) / 3)
    path = variant(tmp_path, nominal, cu_f=units.tolist(), wrap_error_up_units=0.0, wrap_error_down_units=0.0,
                   cw_f=float(units.sum()), threshold_offset_v=[0.0] * 16, threshold_static_v=[0.0] * 16)
    points = 1 << 18
    frequency = tone(points)["frequency_hz"]
    result = {}
    for dem in ("off", "ns"):
        codes = model.run(path, tmp_path / dem, points, dem=dem, **tone(points))
        result[dem] = spectrum.analyse(codes, tone_hz=frequency)
    assert result["off"]["sfdr_dbc"] < 70
    assert result["ns"]["sfdr_dbc"] > result["off"]["sfdr_dbc"] + 15


def test_chopping_removes_offset_harmonics(tmp_path, nominal):
    offsets = 5e-3 * np.array([1, -1, 1, 1, -1, -1, 1, -1, 1, 1, 1, -1, -1, 1, -1, 1])
    path = variant(tmp_path, nominal, threshold_offset_v=offsets.tolist(), threshold_static_v=[0.0] * 16,
                   wrap_error_up_units=0.0, wrap_error_down_units=0.0)
    points = 1 << 18
    frequency = tone(points)["frequency_hz"]
    result = {}
    for chop in (False, True):
        codes = model.run(path, tmp_path / str(chop), points, chop=chop, **tone(points))
        result[chop] = spectrum.analyse(codes, tone_hz=frequency)
    assert result[False]["sfdr_dbc"] < 75
    assert result[True]["sfdr_dbc"] > result[False]["sfdr_dbc"] + 8


@pytest.mark.parametrize("order", [1, -1])
def test_modes_table_keeps_the_worst(order):
    rows = [("NS-DEM", True, np.array([64.0, 61.5][::order]), np.array([85.0, 79.0][::order]))]
    line = modes.table(rows).splitlines()[-1]
    assert line == "| NS-DEM | on | 62.8 | 61.5 | 82.0 | 79.0 |"
