import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402
from model import run as model  # noqa: E402

MODES = [
    ("NS-DEM", "ns"),
    ("plain DWA", "dwa"),
    ("fixed units", "off"),
]


def compare(params_paths, folder, cycles=1 << 20, amplitude_fs=0.5, target_hz=699e3, seed=1):
    """SNDR and SFDR of every DEM mode, chopped and not, on the same parameter files."""
    frequency = spectrum.coherent_frequency(target_hz, cycles, model.FS_HZ)
    rows = []
    for label, dem in MODES:
        for chop in (True, False):
            results = []
            for index, path in enumerate(params_paths):
                run_folder = Path(folder) / f"{dem}_{'chop' if chop else 'plain'}_{index}"
                codes = model.run(path, run_folder, cycles, amplitude_fs=amplitude_fs, frequency_hz=frequency,
                                  dem=dem, chop=chop, seed=seed)
                results.append(spectrum.analyse(codes, tone_hz=frequency))
            sndr = np.array([result["sndr_db"] for result in results])
            sfdr = np.array([result["sfdr_dbc"] for result in results])
            rows.append((label, chop, sndr, sfdr))
    return frequency, rows


def table(rows):
    lines = [
        "| DEM | Chopping | SNDR mean (dB) | SNDR worst (dB) | SFDR mean (dBc) | SFDR worst (dBc) |",
        "|---|---|---|---|---|---|",
    ]
    for label, chop, sndr, sfdr in rows:
        lines.append(f"| {label} | {'on' if chop else 'off'} | {sndr.mean():.1f} | {sndr.min():.1f} "
                     f"| {sfdr.mean():.1f} | {sfdr.min():.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="DEM modes and chopping of the model on the same parameter files")
    parser.add_argument("params", nargs="+", type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/model/modes"))
    parser.add_argument("--cycles", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    frequency, rows = compare(arguments.params, arguments.folder, arguments.cycles, seed=arguments.seed)
    print(f"{len(arguments.params)} parameter files, {arguments.cycles} cycles, "
          f"{frequency / 1e3:.2f} kHz at -6 dBFS, seed {arguments.seed}")
    print()
    print(table(rows))
    print()
    used = os.times()
    print(f"cpu time: {used.user + used.system + used.children_user + used.children_system:.1f} s")


if __name__ == "__main__":
    main()
