import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which holds a time column before every vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if len(table) < 2 or not np.all(np.diff(table[:, 0]) >= 0):
        raise ValueError(f"{path}: time does not run forward")
    data = {"time": table[:, 0]}
    data.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return data


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("a sampling instant lies outside the run")
    return np.interp(instants, time, value)


def logic_word(time, bits, vdd, instants):
    """Unsigned words from bit waveforms, least significant first. A bit between 20 % and 80 % of vdd is unknown."""
    word = np.zeros(len(instants), dtype=int)
    for weight, wave in enumerate(bits):
        level = sample(time, wave, instants) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise ValueError(f"bit {weight} is between the logic levels at a sampling instant")
        word += (level >= 0.5).astype(int) << weight
    return word


def mean_error_fs(codes, input_fs, levels=17):
    """How far the mean output code lies from a DC input, in full scale, with code 0..levels-1."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() > levels - 1:
        raise ValueError("a code lies outside the quantizer's range")
    half = (levels - 1) / 2
    return abs(np.mean(codes - half) / half - input_fs)


def average(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the averaging window lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(v, t) / (stop - start)


def delivered_power(time, sources, start, stop):
    """Mean power that bench sources deliver. ngspice's branch current flows into the source's positive node."""
    return sum(-average(time, volts * current, start, stop) for volts, current in sources)


def worst_step(samples, scale):
    """Largest change between consecutive samples, in units of scale."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("need two or more finite samples")
    return np.max(np.abs(np.diff(samples))) / scale


def peak_while(value, gate, threshold):
    """Largest magnitude of value while gate is above threshold."""
    inside = np.asarray(gate) > threshold
    if not inside.any():
        raise ValueError("the gate never opens")
    return np.max(np.abs(np.asarray(value)[inside]))


def crossings(time, value, level, rising=True):
    """Instants at which value crosses level in one direction, interpolated between points."""
    value = np.asarray(value, dtype=float) - level
    if not rising:
        value = -value
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def settling_error(time, value, latch, held, scale):
    """Difference between value at each latch instant and at the held instant that follows, in units of scale."""
    latch, held = np.asarray(latch, dtype=float), np.asarray(held, dtype=float)
    if latch.size == 0 or latch.shape != held.shape or np.any(held <= latch):
        raise ValueError("each latch instant needs a later held instant")
    return (sample(time, value, latch) - sample(time, value, held)) / scale
