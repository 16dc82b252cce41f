import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import modulator  # noqa: E402

VDD = 1.2
CYCLES = 6
SIGNS = [0, 0, 1, 1, 0, 1, 0, 0]
CODES = [2, 3, 3, -4, 5, 1, 0, 0]


def run(lag=0.0, late=0.0):
    """A bus that carries y with the chop sign and swaps 1 ns into phase 2, as the quantizer does.

    lag is left on the bus at each latch instant, late is added late in phase 2 before a swap.
    """
    period = modulator.PERIOD
    time = np.arange(modulator.FIRST - period, modulator.FIRST + (CYCLES + 1) * period, 0.02e-9)
    cycle = np.floor((time - modulator.FIRST) / period).astype(int) + 1
    phase = (time - modulator.FIRST) / period - (cycle - 1)
    index = np.clip(cycle, 0, len(SIGNS) - 1)
    y = np.array(CODES)[index] * modulator.LSB_Y
    sign = np.where(phase < 0.57, np.array(SIGNS)[index], np.array(SIGNS)[np.clip(index + 1, 0, len(SIGNS) - 1)])
    bus = y * np.where(sign, -1.0, 1.0) + np.where((phase > 0.45) & (phase < 0.52), lag, 0.0)
    bus = bus + np.where(phase > 0.9, late, 0.0)
    data = {
        "time": time,
        "v(xdsm.lat)": np.where((phase > 0.5) & (phase < 0.98), VDD, 0.0),
        "v(xdsm.ph1)": np.where((phase > 0.02) & (phase < 0.48), VDD, 0.0),
        "v(xdsm.xsign.enable)": np.where((phase > 0.56) & (phase < 0.96), VDD, 0.0),
        "v(chop)": VDD * np.array(SIGNS)[index] * (phase > 0.03) + VDD * np.array(SIGNS)[np.clip(index - 1, 0, 7)] * (phase <= 0.03),
        "v(xdsm.cyp)": 0.55 + bus / 2,
        "v(xdsm.cyn)": 0.55 - bus / 2,
    }
    return data


def test_settled_bus_reads_zero_through_swaps():
    errors = modulator.y_settling(run(), VDD, CYCLES, "cy")
    assert errors.shape == (CYCLES,)
    assert np.allclose(errors, 0, atol=1e-9)


def test_lag_at_the_latch_is_read_in_lsb():
    errors = modulator.y_settling(run(lag=0.5 * modulator.LSB_Y), VDD, CYCLES, "cy")
    assert np.allclose(errors, 0.5, atol=1e-6)
    errors = modulator.y_settling(run(lag=-modulator.LSB_Y), VDD, CYCLES, "cy")
    assert np.allclose(errors, -1.0, atol=1e-6)


def test_cycles_before_a_swap_are_read_before_it():
    errors = modulator.y_settling(run(late=0.3 * modulator.LSB_Y), VDD, CYCLES, "cy")
    swaps = [SIGNS[n + 1] != SIGNS[n + 2] for n in range(CYCLES)]
    assert np.allclose(errors[swaps], 0, atol=1e-9)
    assert np.allclose(errors[~np.array(swaps)], -0.3, atol=1e-6)


def test_missing_sign_latch_fails():
    data = run()
    data["v(xdsm.xsign.enable)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        modulator.y_settling(data, VDD, CYCLES, "cy")
