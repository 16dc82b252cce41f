"""Writes the README's plots from a run folder of the modulator testbench:
python3 doc/plots.py build/signoff/dsm/spec/modulator/tt"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import modulator  # noqa: E402
from measure import transient  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    data = transient.read_wrdata(folder / "modulator.dat", modulator.PROBES)
    vdd = float(np.median(data["v(vdd)"][-100:]))
    cycles = modulator.CYCLES
    codes = modulator.output_codes(data, vdd) - 8
    common = (data["v(xdsm.xint2.sump)"] + data["v(xdsm.xint2.sumn)"]) / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=False)
    top.step(np.arange(cycles), codes, where="mid", linewidth=0.8)
    top.axhline(4, color="grey", linewidth=0.5)
    top.set_ylabel("v")
    top.set_xlabel("cycle after reset")
    top.set_title("output code at +0.5 FS, tt, schematic")
    shown = data["time"] < modulator.FIRST + cycles * modulator.PERIOD
    bottom.plot(data["time"][shown] * 1e6, common[shown], linewidth=0.6)
    bottom.set_ylabel("int2 summing CM (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("modulator_tt.png"), dpi=80)


if __name__ == "__main__":
    main()
