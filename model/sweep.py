import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402
from model import run as model  # noqa: E402

LEVELS_DBFS = [-80, -70, -60, -50, -40, -30, -20, -12, -6, -3, -2, -1]
LOW_LEVEL_DBFS = -70
LOW_RECORDS = 8


def main():
    parser = argparse.ArgumentParser(description="SNDR and SFDR of the model against input level, NS-DEM and chopping on")
    parser.add_argument("params", type=Path)
    parser.add_argument("--folder", type=Path, default=Path("build/model/sweep"))
    parser.add_argument("--cycles", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    frequency = spectrum.coherent_frequency(699e3, arguments.cycles, model.FS_HZ)
    levels, sndr = [], []
    print(f"{arguments.params}, {arguments.cycles} cycles, {frequency / 1e3:.2f} kHz, seed {arguments.seed}")
    print()
    print("| Input (dBFS) | SNDR (dB) | SFDR (dBc) | Worst spur (kHz) |")
    print("|---|---|---|---|")
    for level in LEVELS_DBFS:
        codes = model.run(arguments.params, arguments.folder / f"level_{-level}", arguments.cycles,
                          amplitude_fs=10 ** (level / 20), frequency_hz=frequency, seed=arguments.seed)
        found = spectrum.analyse(codes, tone_hz=frequency)
        levels.append(level)
        sndr.append(found["sndr_db"])
        print(f"| {level} | {found['sndr_db']:.1f} | {found['sfdr_dbc']:.1f} | {found['spur_hz'] / 1e3:.1f} |")
    low = []
    for seed in range(arguments.seed, arguments.seed + LOW_RECORDS):
        codes = model.run(arguments.params, arguments.folder / f"low_{seed}", arguments.cycles,
                          amplitude_fs=10 ** (LOW_LEVEL_DBFS / 20), frequency_hz=frequency, seed=seed)
        low.append(spectrum.analyse(codes, tone_hz=frequency)["noise_dbfs"])
    print()
    print(f"dynamic range {spectrum.dynamic_range(levels, sndr):.1f} dB from the line through the SNDR below -20 dBFS")
    print(f"dynamic range {spectrum.noise_dynamic_range(low):.1f} dB from the mean noise of {LOW_RECORDS} records at "
          f"{LOW_LEVEL_DBFS} dBFS")
    used = os.times()
    print(f"cpu time: {used.user + used.system + used.children_user + used.children_system:.1f} s")


if __name__ == "__main__":
    main()
