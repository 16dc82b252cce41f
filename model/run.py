import math
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "dsm_model"
FS_HZ = 70.4e6
UNITS = 16

# the Cw trim code is sign and magnitude on TRIM_BITS lines (int1_sc's trim4 to trim0), so it runs from
# -TRIM_HIGH to TRIM_HIGH; model/dsm_bench.sv holds the same range, which tests/test_trim.py compares
TRIM_BITS = 5
TRIM_HIGH = 2 ** (TRIM_BITS - 1) - 1
TRIM_LOW = -TRIM_HIGH

# name: number of values (None for a list of any length, 0 for text)
NAMES = {
    "corner": 0,
    "vref_v": 1,
    "cs_f": 1,
    "cf1_f": 1,
    "cw_f": 1,
    "cu_f": UNITS,
    "cp1_f": 1,
    "cs2_f": 1,
    "cf2_f": 1,
    "cx_f": 1,
    "cuf_f": 1,
    "ota1_gain": 1,
    "ota2_gain": 1,
    "ota1_in_v": None,
    "ota1_out_v": None,
    "ota2_in_v": None,
    "ota2_out_v": None,
    "ota1_gm_s": 1,
    "ota1_islew_a": 1,
    "ota1_cload_f": 1,
    "ota2_gm_s": 1,
    "ota2_islew_a": 1,
    "ota2_cload_f": 1,
    "settle1_s": 1,
    "settle2_s": 1,
    "threshold_static_v": UNITS,
    "threshold_offset_v": UNITS,
    "threshold_swap_v": UNITS,
    "threshold_step_v": UNITS,
    "threshold_step_codes": 1,
    "wrap_error_up_units": 1,
    "wrap_error_down_units": 1,
    "trim_step_units": 1,
    "idle_charge_units": 1,
    "noise_input_vrms": 1,
    "noise_quantizer_vrms": 1,
    "estimated": 0,
}


def _number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} has the unreadable value {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _check(params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    unknown = [name for name in params if name not in NAMES]
    if unknown:
        raise ValueError(f"unknown names {', '.join(unknown)}")
    for name, count in NAMES.items():
        value = params[name]
        if count == 1 and not isinstance(value, (int, float)):
            raise ValueError(f"{name} must be one number")
        if count and count > 1 and len(value) != count:
            raise ValueError(f"{name} holds {len(value)} values, not {count}")
    for amplifier in ("ota1", "ota2"):
        if len(params[f"{amplifier}_in_v"]) != len(params[f"{amplifier}_out_v"]):
            raise ValueError(f"{amplifier}_in_v and {amplifier}_out_v differ in length")
    for name in params["estimated"]:
        if name not in NAMES:
            raise ValueError(f"estimated names the unknown parameter {name!r}")
    if params["threshold_step_codes"] <= 0:
        raise ValueError("threshold_step_codes must be positive")
    if params["trim_step_units"] <= 0:
        raise ValueError("trim_step_units must be positive")


def write_params(path, params):
    """Writes a parameter file, one 'name = value' a line, lists comma-separated."""
    _check(params)
    lines = []
    for name in NAMES:
        value = params[name]
        if name == "corner":
            text = str(value)
        elif name == "estimated":
            text = ", ".join(value)
        elif NAMES[name] == 1:
            text = repr(float(value))
        else:
            text = ", ".join(repr(float(item)) for item in value)
        lines.append(f"{name} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ValueError(f"{path}:{number}: no 'name = value'")
        name, text = (part.strip() for part in line.split("=", 1))
        if name in params:
            raise ValueError(f"{path}:{number}: {name} given twice")
        if name not in NAMES:
            raise ValueError(f"{path}:{number}: unknown name {name}")
        if name == "corner":
            params[name] = text
        elif name == "estimated":
            params[name] = [item.strip() for item in text.split(",")] if text else []
        else:
            values = [_number(name, item.strip()) for item in text.split(",")] if text else []
            params[name] = values[0] if NAMES[name] == 1 and len(values) == 1 else values
    _check(params)
    return params


def run(params_path, folder, cycles, amplitude_fs=None, frequency_hz=None, dc_fs=None, dem="ns",
        chop=True, ideal=False, noise=True, seed=1, trace=False, trim=0, carries=False):
    """Output codes v (-8..+8) of the model, one a clock period, with the record's first code at
    the first decision after reset. With trace, returns the trace columns instead (code, code
    from the comparators' ones count, chop, quantizer input and input at the latch and at Cs's
    sampling instant, all in full scale). With carries, returns the codes and the selector's carry
    of each code's cycle (+1 up, -1 down, 0 none). trim is the Cw trim code, TRIM_LOW to TRIM_HIGH."""
    if not BINARY.exists():
        raise FileNotFoundError(f"{BINARY} is missing, run make model")
    if dem not in ("ns", "dwa", "off"):
        raise ValueError(f"dem must be ns, dwa or off, not {dem!r}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")
    if (amplitude_fs is None) != (frequency_hz is None):
        raise ValueError("a sine needs both its amplitude and its frequency")
    if frequency_hz is not None and not 0 < frequency_hz < FS_HZ / 2:
        raise ValueError("the sine must lie between DC and fs/2")
    if trace and carries:
        raise ValueError("a run returns either its trace or its carries")
    if int(trim) != trim or not TRIM_LOW <= trim <= TRIM_HIGH:
        raise ValueError(f"the trim code must be a whole number from {TRIM_LOW} to {TRIM_HIGH}, not {trim!r}")
    params_path = Path(params_path)
    if not params_path.is_file():
        raise FileNotFoundError(f"parameter file {params_path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes_path = folder / "codes.txt"
    trace_path = folder / "trace.txt"
    carries_path = folder / "carries.txt"
    for path in (codes_path, trace_path, carries_path):
        path.unlink(missing_ok=True)

    arguments = [
        str(BINARY),
        "+verilator+quiet",
        f"+params={params_path.resolve()}",
        f"+codes={codes_path}",
        f"+cycles={int(cycles)}",
        f"+amplitude={0.0 if amplitude_fs is None else float(amplitude_fs)!r}",
        f"+frequency={0.0 if frequency_hz is None else float(frequency_hz)!r}",
        f"+dc={0.0 if dc_fs is None else float(dc_fs)!r}",
        f"+dem={dem}",
        f"+chop={int(bool(chop))}",
        f"+ideal={int(bool(ideal))}",
        f"+noise={int(bool(noise))}",
        f"+seed={int(seed)}",
        f"+trim={int(trim)}",
    ]
    if trace:
        arguments.append(f"+trace={trace_path}")
    if carries:
        arguments.append(f"+carries={carries_path}")
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model failed ({result.returncode}): {(result.stdout + result.stderr).strip()}")

    codes = read_codes(codes_path, int(cycles))
    if carries:
        return codes, read_carries(carries_path, int(cycles))
    if not trace:
        return codes
    table = np.loadtxt(trace_path, ndmin=2)
    if table.shape != (int(cycles), 6) or not np.array_equal(table[:, 0], codes):
        raise RuntimeError(f"{trace_path} does not match the codes")
    return table


def _read_whole_numbers(path, cycles, noun, plural):
    words = Path(path).read_text().split()
    try:
        values = np.array([int(word) for word in words])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a {noun}") from None
    if values.size == 0 or cycles is not None and values.size != cycles:
        raise ValueError(f"{path} holds {values.size} {plural}, not {cycles}")
    return values


def read_codes(path, cycles=None):
    codes = _read_whole_numbers(path, cycles, "code", "codes")
    if np.abs(codes).max() > 8:
        raise ValueError(f"{path} holds a code outside -8..+8")
    return codes


def read_carries(path, cycles=None):
    carries = _read_whole_numbers(path, cycles, "carry", "carries")
    if not np.isin(carries, (-1, 0, 1)).all():
        raise ValueError(f"{path} holds a carry other than -1, 0 or +1")
    return carries
