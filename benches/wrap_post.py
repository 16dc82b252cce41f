import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import transient  # noqa: E402

PERIOD = 14.2e-9
START = 20e-9
FIRST, LAST = 10, 49
VOLTS_PER_UNIT = 2 * 40e-15 * 0.6 / 320e-15


def phase1_settling(time, x1, phase1, vdd):
    """Worst difference between x1 just before phase 1 ends and its held value in phase 2, in units."""
    # the 90 % point of the falling edge, so the summing-node switches are still closed
    ends = transient.crossings(time, phase1, 0.9 * vdd, rising=False)
    ends = ends[(ends > START + FIRST * PERIOD) & (ends < START + (LAST + 1) * PERIOD)]
    if ends.size != LAST - FIRST + 1:
        raise ValueError(f"{ends.size} ends of phase 1 in {LAST - FIRST + 1} cycles")
    held = START + (np.floor((ends - START) / PERIOD) + 0.75) * PERIOD
    return np.max(np.abs(transient.settling_error(time, x1, ends, held, VOLTS_PER_UNIT)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = transient.read_wrdata(folder / "wrap.dat", ["x1p", "x1n", "ph1"])
    x1 = data["x1p"] - data["x1n"]
    # OTA1 holds x1 through phase 2, so the charge of each cycle is read there
    held = START + np.arange(FIRST - 1, LAST + 1) * PERIOD + 0.75 * PERIOD
    print(f"charge_error_units = {transient.worst_step(transient.sample(data['time'], x1, held), VOLTS_PER_UNIT):.4f}")
    window = (data["time"] > START + FIRST * PERIOD) & (data["time"] < START + (LAST + 1) * PERIOD)
    print(f"ota1_peak_v = {transient.peak_while(x1[window], data['ph1'][window], vdd / 2):.4f}")
    print(f"ota1_settling_units = {phase1_settling(data['time'], x1, data['ph1'], vdd):.4f}")


if __name__ == "__main__":
    main()
