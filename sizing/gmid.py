"""gm/id tables of sg13_lv_nmos and sg13_lv_pmos at |vds| = 0.3 V."""

import csv
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
HERE = Path(__file__).resolve().parent

CORNERS = [("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_cold", "ff", -40)]
DEVICES = ["nmos", "pmos"]
LENGTHS = [0.13, 0.2, 0.5, 1.0]
GM_ID = [8, 12, 16, 20]
WIDTH = 10.0
VDS = 0.3


def deck(process, temp, device, length):
    sign = 1 if device == "nmos" else -1
    inst = f"n.xm1.nsg13_lv_{device}"
    lines = [
        "gm/id sweep",
        f".lib {KIT}/models/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"vd d 0 {sign * VDS}",
        "vg g 0 0",
        f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u ng=1"
        f" as={WIDTH * 0.34:.3f}p ad={WIDTH * 0.34:.3f}p"
        f" ps={2 * (WIDTH + 0.34):.2f}u pd={2 * (WIDTH + 0.34):.2f}u",
        ".control",
        "set num_threads=1",
        f"save @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg]",
        f"dc vg 0 {sign * 1.1} {sign * 0.01}",
        f"wrdata sweep.dat @{inst}[ids] @{inst}[gm] @{inst}[gds] @{inst}[cgg]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text):
    (folder / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    data = folder / "sweep.dat"
    if result.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    table = np.loadtxt(data)
    data.unlink()
    ids, gm, gds, cgg = (np.abs(table[:, k]) for k in (1, 3, 5, 7))
    return ids, gm, gds, cgg


def table_rows(ids, gm, gds, cgg):
    keep = ids > 1e-9
    ids, gm, gds, cgg = ids[keep], gm[keep], gds[keep], cgg[keep]
    gm_id = gm / ids
    order = np.argsort(gm_id)
    rows = []
    for target in GM_ID:
        if not gm_id.min() <= target <= gm_id.max():
            continue
        pick = lambda y: float(np.interp(target, gm_id[order], y[order]))
        rows.append((target, pick(ids) / WIDTH * 1e6, pick(gm / gds), pick(gm / cgg) / 2 / np.pi / 1e9))
    return rows, gm_id, ids / WIDTH * 1e6


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = []
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
        for corner, process, temp in CORNERS:
            for device in DEVICES:
                for length in LENGTHS:
                    rows, gm_id, density = table_rows(*run(folder, deck(process, temp, device, length)))
                    out += [(corner, device, length) + row for row in rows]
                    if corner == "tt":
                        axis = axes[DEVICES.index(device)]
                        axis.semilogy(gm_id, density, label=f"l={length}u")
    for axis, device in zip(axes, DEVICES):
        axis.set_title(f"sg13_lv_{device}, tt, |vds| {VDS} V")
        axis.set_xlabel("gm/id (1/V)")
        axis.set_ylabel("id/w (uA/um)")
        axis.set_xlim(2, 28)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "gmid.png", dpi=50)

    with open(HERE / "gmid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "gm_id", "id_w_ua_um", "gm_gds", "ft_ghz"])
        for corner, device, length, target, density, gain, ft in out:
            writer.writerow([corner, device, length, target, f"{density:.3g}", f"{gain:.3g}", f"{ft:.3g}"])


if __name__ == "__main__":
    main()
