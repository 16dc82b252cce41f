import math
import tomllib
from pathlib import Path

import numpy as np

from measure import spectrum
from model import run as model

ESTIMATES = Path(__file__).resolve().parent / "estimates.toml"
BAND_HZ = 2.2e6
UNITS = 16

# start-up record: a small DC puts the accumulator's sawtooth near 1 MHz, inside the band
TEST_DC_FS = 0.03
RECORD = 1 << 19
SETTLING = 4096
PROBE_CODES = (-8, 8)
FEWEST_CARRIES = 1000

# the window's DC lobe, and the width over which the residual's spectrum is smoothed for the weights
DC_BINS = 4
SMOOTHING_HZ = 70e3


def trim_step(corner, table=None):
    """trim_step_units of a corner, as its plain run measured it."""
    if table is None:
        if not ESTIMATES.exists():
            raise FileNotFoundError(f"{ESTIMATES} is missing")
        table = tomllib.loads(ESTIMATES.read_text())
    if "trim_step_units" not in table.get(corner, {}):
        raise ValueError(f"no trim_step_units for {corner} in the estimates")
    return float(table[corner]["trim_step_units"])


def _record(codes, carries):
    try:
        codes = np.asarray(codes, dtype=float)
        carries = np.asarray(carries, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes and carries must be numbers") from None
    if codes.ndim != 1 or codes.shape != carries.shape:
        raise ValueError("codes and carries must be two records of the same length")
    if codes.size < SETTLING + 8192:
        raise ValueError(f"the record needs {SETTLING + 8192} cycles or more, not {codes.size}")
    if not (np.all(np.isfinite(codes)) and np.all(codes == np.round(codes)) and np.abs(codes).max() <= 8):
        raise ValueError("a code is not a whole number from -8 to +8")
    if not np.isin(carries, (-1, 0, 1)).all():
        raise ValueError("a carry is not -1, 0 or +1")

    # the accumulator steps by v - 16 c, so carries that belong to these codes keep it within 16 levels
    accumulator = np.cumsum(codes - UNITS * carries)
    if accumulator.max() - accumulator.min() >= UNITS:
        raise ValueError("the carries do not belong to the codes: the accumulator leaves its 16 levels")
    return codes[SETTLING:], carries[SETTLING:]


def wrap_error_estimate(codes, carries, fs=model.FS_HZ, band_hz=BAND_HZ):
    """Net wrap error in units, from a record of output codes and the selector's carries.

    A net error delta adds delta * c[n] units of feedback charge, which the loop passes to the
    output as -delta (2 z^-1 - z^-2) c in band. delta is the in-band least-squares fit of the
    output's spectrum on that of the filtered carries, weighted by the smoothed spectrum of
    what the first fit leaves.
    """
    codes, carries = _record(codes, carries)
    if np.count_nonzero(carries) < FEWEST_CARRIES:
        raise ValueError(f"{np.count_nonzero(carries)} carries in the record, fewer than {FEWEST_CARRIES}")

    # error path from the wrap to the output
    feedback = 2 * np.roll(carries, 1) - np.roll(carries, 2)
    codes, feedback = codes[2:], feedback[2:]

    points = codes.size
    shape = spectrum.window(points)
    band = slice(DC_BINS + 1, int(band_hz * points / fs) + 1)
    output = np.fft.rfft((codes - codes.mean()) * shape)[band]
    carried = np.fft.rfft((feedback - feedback.mean()) * shape)[band]
    energy = np.abs(carried) ** 2

    first = -np.sum(np.real(output * np.conj(carried))) / energy.sum()
    width = max(1, round(SMOOTHING_HZ * points / fs))
    residual = np.convolve(np.abs(output + first * carried) ** 2, np.ones(width) / width, mode="same")
    if np.any(residual <= 0):
        raise ValueError("the record's in-band residual vanishes, so it cannot be weighted")
    weight = 1 / residual
    return float(-np.sum(weight * np.real(output * np.conj(carried))) / np.sum(weight * energy))


def zero_code(estimates, low=model.TRIM_LOW, high=model.TRIM_HIGH):
    """The line through the net wrap error at two trim codes ({code: error}): its zero, the whole
    code nearest it within the range, its step per code and its error at code 0."""
    if len(estimates) != 2:
        raise ValueError("the line needs the estimates at two trim codes")
    (code_a, error_a), (code_b, error_b) = sorted(estimates.items())
    if not all(math.isfinite(value) for value in (error_a, error_b)):
        raise ValueError("an estimate of the wrap error is not finite")
    step = (error_b - error_a) / (code_b - code_a)
    if step == 0:
        raise ValueError("the trim does not move the wrap error")
    zero = code_a - error_a / step
    return {"code": int(min(max(round(zero), low), high)), "zero_code": zero, "step_units": step,
            "untrimmed_units": error_a - step * code_a}


def foreground(params_path, folder, seed=1, record=RECORD, noise=True):
    """The start-up measurement of the wrap error, and the trim code that it chooses.

    The die runs at each probe code on TEST_DC_FS for record cycles, and each record of codes and
    carries gives the net wrap error at that code. Returns zero_code's figures and each probe's
    estimate.
    """
    folder = Path(folder)
    estimates = {}
    for code in PROBE_CODES:
        codes, carries = model.run(params_path, folder / f"probe_{code:+d}", record, dc_fs=TEST_DC_FS, seed=seed,
                                   noise=noise, trim=code, carries=True)
        estimates[code] = wrap_error_estimate(codes, carries)
    return {**zero_code(estimates), "probes": estimates}
