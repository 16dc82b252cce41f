import os
import sys
from math import pi
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import ac, transient  # noqa: E402

COLUMNS = ["loop_re", "loop_im", "a_re", "a_im", "cm_re", "cm_im"]


def main():
    data = transient.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "ota.dat", COLUMNS)
    frequency = data["time"]
    loop = data["loop_re"] + 1j * data["loop_im"]
    amplifier = data["a_re"] + 1j * data["a_im"]
    common = data["cm_re"] + 1j * data["cm_im"]
    crossing = ac.unity_frequency(frequency, loop)

    print(f"gain_db = {ac.dc_gain_db(frequency, amplifier):.3f}")
    print(f"pm_deg = {ac.phase_margin_deg(frequency, loop):.2f}")
    print(f"ugf_mhz = {crossing / 1e6:.2f}")
    print(f"tau_ns = {1e9 / (2 * pi * crossing):.4f}")
    print(f"cm_pm_deg = {ac.phase_margin_deg(frequency, common):.2f}")
    print(f"cm_ugf_mhz = {ac.unity_frequency(frequency, common) / 1e6:.2f}")


if __name__ == "__main__":
    main()
