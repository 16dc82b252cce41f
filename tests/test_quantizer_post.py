import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import quantizer_post as post  # noqa: E402
from model import quantizer, thresholds  # noqa: E402

VDD = 1.2


def columns(kicks=None):
    """Ideal taps through the deck's chop sequence, with kicks added to taps while phase 1 of a cycle ends."""
    time = np.arange(0, quantizer.START + 13 * quantizer.PERIOD, 0.05e-9)
    cycle = np.floor((time - quantizer.START) / quantizer.PERIOD).astype(int)
    phase = (time - quantizer.START) / quantizer.PERIOD - cycle
    data = {"time": time, "ph1": np.where((phase > 0.02) & (phase < 0.48) & (cycle >= 0), VDD, 0.0)}
    chop = np.array([quantizer.CHOP.get(c, 0) for c in cycle])
    data["chop"] = VDD * chop
    for k in range(8):
        half = (k + 0.5) * quantizer.LSB / 2
        data[f"tp{k}"] = 0.55 + np.where(chop, -half, half)
        data[f"tn{k}"] = 0.55 - np.where(chop, -half, half)
    for (tap, at), volts in (kicks or {}).items():
        near = (cycle == at) & (phase > 0.4) & (phase < 0.6)
        data[tap] = data[tap] + np.where(near, volts, 0.0)
    return data


def test_settled_taps_leave_no_error():
    found = quantizer.pair_errors(columns(), VDD)
    assert set(found) == {"swap", "step"}
    for errors in [*found["swap"].values(), *found["step"].values()]:
        assert np.allclose(errors, 0, atol=1e-9)


def test_kick_on_one_tap_reaches_its_two_thresholds_with_the_state_sign():
    found = quantizer.pair_errors(columns({("tp0", 4): 1e-3}), VDD)
    errors = np.array(found["swap"][4])
    assert errors[7] == pytest.approx(1e-3, rel=1e-3)
    assert errors[8] == pytest.approx(-1e-3, rel=1e-3)
    assert np.allclose(np.delete(errors, [7, 8]), 0, atol=1e-9)
    assert np.allclose(found["swap"][7], 0, atol=1e-9)

    found = quantizer.pair_errors(columns({("tp0", 7): 2e-3}), VDD)
    assert found["swap"][7][7] == pytest.approx(-2e-3, rel=1e-3)
    assert found["swap"][7][8] == pytest.approx(2e-3, rel=1e-3)


def test_step_cycle_is_read_against_its_settled_twin():
    found = quantizer.pair_errors(columns({("tn3", 11): 0.5e-3, ("tn3", 12): 0.2e-3}), VDD)
    errors = np.array(found["step"][11])
    assert errors[4] == pytest.approx(0.3e-3, rel=1e-3)
    assert errors[11] == pytest.approx(-0.3e-3, rel=1e-3)


def test_absorbed_rms_removes_gain_and_keeps_the_rest():
    nominal = np.array(thresholds.NOMINAL)
    assert quantizer.absorbed_rms(0.02 * nominal) == pytest.approx(0, abs=1e-12)
    bow = np.where(np.arange(16) % 2, 1e-3, -1e-3)
    assert quantizer.absorbed_rms(bow + 0.01 * nominal) == pytest.approx(quantizer.absorbed_rms(bow), rel=1e-9)
    odd = nominal ** 3 / nominal.max() ** 3 * 1e-3
    residual = odd - np.dot(odd, nominal) / np.dot(nominal, nominal) * nominal
    assert quantizer.absorbed_rms(odd) == pytest.approx(np.sqrt(np.mean(residual ** 2)), rel=1e-9)
    assert quantizer.absorbed_rms(2 * odd) == pytest.approx(2 * quantizer.absorbed_rms(odd), rel=1e-9)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        quantizer.absorbed_rms([1e-3] * 15)
    with pytest.raises(ValueError):
        quantizer.absorbed_rms([float("nan")] * 16)
    data = columns()
    del data["tn5"]
    with pytest.raises(KeyError):
        quantizer.pair_errors(data, VDD)
    data = columns()
    data["chop"] = np.zeros_like(data["chop"])
    with pytest.raises(ValueError):
        quantizer.pair_errors(data, VDD)


def timing(close_after_clks=-0.3e-9):
    """lat rises as phase 1 ends, the latch opens 1.2 ns later and closes close_after_clks from clks."""
    time = np.arange(0, quantizer.START + 13 * quantizer.PERIOD, 0.01e-9)
    phase = ((time - quantizer.START) / quantizer.PERIOD) % 1
    clks_at = 0.02
    close_at = clks_at + close_after_clks / quantizer.PERIOD
    opened = phase > 0.5 + 1.2e-9 / quantizer.PERIOD
    enable = opened | (phase < close_at) if close_at > 0 else opened & (phase < close_at + 1)
    return {"time": time,
            "lat": np.where((phase > 0.5) & (phase < 0.99), VDD, 0.0),
            "clks": np.where((phase > clks_at) & (phase < 0.45), VDD, 0.0),
            "enable": np.where(enable & (time > quantizer.START), VDD, 0.0)}


def test_latch_timing_reads_opening_and_margin():
    delays, margins = post.latch_timing(timing(-0.3e-9), VDD)
    assert np.allclose(delays, 1.2e-9, atol=0.02e-9)
    assert np.allclose(margins, 0.3e-9, atol=0.02e-9)
    delays, margins = post.latch_timing(timing(-0.6e-9), VDD)
    assert np.allclose(margins, 0.6e-9, atol=0.02e-9)


def test_latch_left_open_past_clks_reads_negative():
    delays, margins = post.latch_timing(timing(0.3e-9), VDD)
    assert np.allclose(margins, -0.3e-9, atol=0.02e-9)


def test_latch_without_lat_fails():
    data = timing()
    data["lat"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        post.latch_timing(data, VDD)


def test_model_run_needs_the_deck_data(tmp_path, monkeypatch):
    deck = tmp_path / "quantizer.sp"
    deck.write_text("quantizer without its data\n.end\n")
    monkeypatch.setattr(quantizer, "DECK", deck)
    with pytest.raises(quantizer.BlockError):
        quantizer.swap_and_step_errors(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path, VDD)
