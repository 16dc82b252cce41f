import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum  # noqa: E402
from model import run as model  # noqa: E402
from model.trim import foreground  # noqa: E402
from model.wrap import net_wrap_error  # noqa: E402

RECORD = 1 << 20
TONE_HZ = 699e3

# -6 dBFS as the model bench runs it
AMPLITUDE_FS = 0.5
UNITS = 16
LEFT_AFTER_TRIM = "net wrap error left after the trim"


def cw_ratio(params):
    return params["cw_f"] / float(np.sum(params["cu_f"]))


def is_sample(params):
    return "wrap_error_up_units" in params["estimated"]


def seed_of(path):
    """A sampled run's noise seed is its sample number, as the model bench runs it."""
    match = re.search(r"_sample_(\d+)$", Path(path).parent.name)
    return int(match.group(1)) if match else 1


def without_systematic_wrap(params, plain):
    """Carry errors that cancel the drawn ratio of the corner, so that only Cw's random part is left."""
    common = (params["wrap_error_up_units"] + params["wrap_error_down_units"]) / 2
    half = -UNITS * (cw_ratio(plain) - 1)
    return {"wrap_error_up_units": common + half, "wrap_error_down_units": common - half}


def without_random_wrap(params, plain):
    """Cw at the corner's drawn ratio to this sample's own array."""
    return {"cw_f": params["cw_f"] * cw_ratio(plain) / cw_ratio(params)}


def without_static_beyond_gain(params):
    levels = (np.arange(UNITS) - 7.5) * params["vref_v"] / UNITS
    static = np.asarray(params["threshold_static_v"])
    gain = np.dot(static, levels) / np.dot(levels, levels)
    return {"threshold_static_v": (gain * levels).tolist()}


def without_swap(params):
    return {"threshold_swap_v": [0.0] * UNITS, "threshold_step_v": [0.0] * UNITS}


def without_offsets(params):
    return {"threshold_offset_v": [0.0] * UNITS}


def without_mismatch(params):
    return {"cu_f": [float(np.mean(params["cu_f"]))] * UNITS}


def without_trim_residual(params, code):
    """Carry errors whose net wrap error the trim code cancels exactly."""
    common = (params["wrap_error_up_units"] + params["wrap_error_down_units"]) / 2
    half = -code * params["trim_step_units"] - UNITS * (cw_ratio(params) - 1)
    return {"wrap_error_up_units": common + half, "wrap_error_down_units": common - half}


def removals(params, plain, code=None):
    """(source, parameter changes, noise on) for each source removed in turn, after the sample as it is.
    With the sample's trim code, the last row removes what that code leaves of the net wrap error."""
    rows = [
        ("none", {}, True),
        ("net wrap error, systematic", without_systematic_wrap(params, plain), True),
        ("net wrap error, random", without_random_wrap(params, plain), True),
        ("static thresholds beyond their gain", without_static_beyond_gain(params), True),
        ("swap-cycle and step-cycle thresholds", without_swap(params), True),
        ("comparator offsets", without_offsets(params), True),
        ("unit mismatch", without_mismatch(params), True),
        ("noise", {}, False),
        ("net wrap error and static thresholds beyond their gain",
         {**without_systematic_wrap(params, plain), **without_random_wrap(params, plain),
          **without_static_beyond_gain(params)}, True),
    ]
    if code is not None:
        rows.append((LEFT_AFTER_TRIM, without_trim_residual(params, code), True))
    return rows


def harmonic(spur_hz, tone_hz, points, fs=model.FS_HZ):
    spur_bin, tone_bin = round(spur_hz * points / fs), round(tone_hz * points / fs)
    for order in (2, 3):
        if spur_bin == order * tone_bin:
            return f"HD{order}"
    return "no"


def sfdr(path, folder, seed, noise=True, points=RECORD, code=None):
    """SFDR of the die trimmed at start-up as the model bench does it, or at the given code."""
    if code is None:
        code = foreground(path, Path(folder) / "trim", seed=seed, noise=noise)["code"]
    frequency = spectrum.coherent_frequency(TONE_HZ, points, model.FS_HZ)
    codes = model.run(path, folder, points, amplitude_fs=AMPLITUDE_FS, frequency_hz=frequency, seed=seed,
                      noise=noise, trim=code)
    found = spectrum.analyse(codes, tone_hz=frequency)
    found["harmonic"] = harmonic(found["spur_hz"], frequency, points)
    found["code"] = code
    return found


def worst(found):
    """The entry with the lowest SFDR, whatever the order."""
    if not found:
        raise ValueError("no sample to choose from")
    return min(found, key=lambda entry: entry["sfdr_dbc"])


def corners(paths):
    """Parameter files by corner: the plain run and the samples."""
    table = {}
    for path in paths:
        params = model.read_params(path)
        entry = table.setdefault(params["corner"], {"plain": None, "samples": []})
        if is_sample(params):
            entry["samples"].append((Path(path), params))
        elif entry["plain"] is not None:
            raise ValueError(f"two plain runs at {params['corner']}")
        else:
            entry["plain"] = (Path(path), params)
    for corner, entry in table.items():
        if entry["plain"] is None:
            raise ValueError(f"{corner} has no plain run to split the wrap error's systematic and random parts")
        if not entry["samples"]:
            raise ValueError(f"{corner} has no sampled run")
    return table


def budget(corner, entry, folder, points=RECORD):
    plain = entry["plain"][1]
    found = []
    for path, params in entry["samples"]:
        result = sfdr(path, folder / "samples" / path.parent.name, seed_of(path), points=points)
        found.append({"path": path, "params": params, **result})
    chosen = worst(found)
    params, seed, code = chosen["params"], seed_of(chosen["path"]), chosen["code"]
    net = net_wrap_error(params["wrap_error_up_units"], params["wrap_error_down_units"], cw_ratio(params))
    systematic = net_wrap_error(params["wrap_error_up_units"], params["wrap_error_down_units"], cw_ratio(plain))

    lines = [f"{corner}: worst of {len(found)} samples is {chosen['path']} (seed {seed}), {chosen['sfdr_dbc']:.1f} dBc",
             f"net wrap error {net:+.4f} units, of which {systematic:+.4f} systematic and {net - systematic:+.4f} random",
             f"trim code {code:+d} leaves {net + code * params['trim_step_units']:+.4f} units",
             "", "| Source removed | SFDR (dBc) | Worst spur (kHz) | Harmonic | Trim code |", "|---|---|---|---|---|"]
    for index, (source, changes, noise) in enumerate(removals(params, plain, code)):
        path = folder / f"removed_{index}.params"
        model.write_params(path, {**params, **changes})
        kept = code if source == LEFT_AFTER_TRIM else None
        result = sfdr(path, folder / f"removed_{index}", seed, noise=noise, points=points, code=kept)
        lines.append(f"| {source} | {result['sfdr_dbc']:.1f} | {result['spur_hz'] / 1e3:.1f} | {result['harmonic']} "
                     f"| {result['code']:+d} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="SFDR of each corner's worst sample with each source removed in turn")
    parser.add_argument("params", type=Path, nargs="+", help="parameter files of plain and sampled model runs")
    parser.add_argument("--folder", type=Path, default=Path("build/model/sfdr_budget"))
    arguments = parser.parse_args()
    try:
        table = corners(arguments.params)
        for corner, entry in sorted(table.items()):
            print(budget(corner, entry, arguments.folder / corner))
            print()
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        sys.exit(f"sfdr budget failed: {error}")


if __name__ == "__main__":
    main()
