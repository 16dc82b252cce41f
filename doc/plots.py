"""Writes the README's plot from run folders of the modulator testbench, one a corner:
python3 doc/plots.py build/signoff/dsm/spec/modulator/tt build/signoff/dsm/spec/modulator/ss_hot"""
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
    folders = [Path(name) for name in sys.argv[1:]]
    if not folders:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...]")
    cycles = modulator.CYCLES

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=False)
    for offset, folder in enumerate(folders):
        data = transient.read_wrdata(folder / "modulator.dat", modulator.PROBES)
        vdd = float(np.median(data["v(vdd)"][-100:]))
        codes = modulator.output_codes(data, vdd) - 8
        common = (data["v(xdsm.xint2.sump)"] + data["v(xdsm.xint2.sumn)"]) / 2
        shown = data["time"] < modulator.FIRST + cycles * modulator.PERIOD
        top.step(np.arange(cycles), codes + 10 * offset, where="mid", linewidth=0.8, label=folder.name)
        bottom.plot(data["time"][shown] * 1e6, common[shown], linewidth=0.6, label=folder.name)

    top.set_ylabel("v, offset by 10 a corner")
    top.set_xlabel("cycle after reset")
    top.set_title("output code at +0.5 FS, extracted first integrator")
    top.legend(fontsize=7, loc="upper right")
    bottom.set_ylabel("int2 summing CM (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("modulator_codes.png"), dpi=80)


if __name__ == "__main__":
    main()
