import re
from pathlib import Path

import numpy as np

from measure import transient
from model import thresholds
from model.spice import BlockError, simulate

DECK = Path(__file__).resolve().parents[1] / "benches" / "quantizer.sp"
DATA = "quantizer.dat"

PERIOD = 14.2e-9
START = 5e-9
LSB = thresholds.LSB
TAPS = [f"tp{k}" for k in range(8)] + [f"tn{k}" for k in range(8)]
NAMES = ["ph1", "chop", "yp", "yn", "cyp", "cyn", "short", "vrefp", "vrefn", "clks", "ph2", "lat", "sign", "enable",
         "equaliseb", "top", "bottom", "ip", "in", *TAPS, *(f"q{k}" for k in range(16))]

# chop and y of each cycle from 2 on, as the deck drives them
CHOP = {2: 0, 3: 0, 4: 1, 5: 1, 6: 1, 7: 0, 8: 1, 9: 0, 10: 0, 11: 0, 12: 0}
CODE = {2: 2, 3: 2, 4: 2, 5: 2, 6: 2, 7: 2, 8: 6, 9: -6, 10: -6, 11: -3, 12: -3}

# each swap cycle, and the cycle of a 3 LSB step, against a settled cycle of the same state and y
SWAPS = {4: 6, 7: 3}
STEPS = {11: 12}
STEP_CODES = 3

# what swap_and_step_errors gives the model
SWAP_STEP = ["threshold_swap_v", "threshold_step_v", "threshold_step_codes"]
SETTLED = {0: 3, 1: 6}


def phase1_ends(time, phase1, vdd, cycles=CHOP):
    falls = transient.crossings(time, phase1, vdd / 2, rising=False)
    ends = {}
    for cycle in cycles:
        inside = falls[(falls > START + cycle * PERIOD) & (falls < START + (cycle + 1) * PERIOD)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} ends of phase 1 in cycle {cycle}")
        ends[cycle] = inside[0]
    return ends


def absorbed_rms(errors):
    """Rms of sixteen threshold errors after the best-fit gain, which the loop absorbs."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (thresholds.COUNT,) or not np.all(np.isfinite(errors)):
        raise ValueError("sixteen finite threshold errors are needed")
    nominal = np.asarray(thresholds.NOMINAL)
    gain = np.dot(errors, nominal) / np.dot(nominal, nominal)
    return float(np.sqrt(np.mean((errors - gain * nominal) ** 2)))


def pair_errors(columns, vdd, swaps=SWAPS, steps=STEPS, chops=CHOP):
    """Threshold errors left by the taps when phase 1 ends, in volts read on y, for swap and step cycles.

    columns holds time, ph1, chop and the sixteen taps. Each threshold is its comparator's pair
    difference (refp - refn), compared with the same pair in the settled cycle given for each cycle.
    """
    time = columns["time"]
    cycles = sorted(set(swaps) | set(swaps.values()) | set(steps) | set(steps.values()))
    ends = phase1_ends(time, columns["ph1"], vdd, cycles)
    states = transient.logic_word(time, [columns["chop"]], vdd, [ends[cycle] for cycle in cycles])
    state = {cycle: int(value) for cycle, value in zip(cycles, states)}
    for cycle in cycles:
        if cycle in chops and state[cycle] != chops[cycle]:
            raise ValueError(f"chop is {state[cycle]} in cycle {cycle}, not {chops[cycle]}")

    found = {}
    for kind, pairs in (("swap", swaps), ("step", steps)):
        found[kind] = {}
        for cycle, settled in pairs.items():
            if state[cycle] != state[settled]:
                raise ValueError(f"cycles {cycle} and {settled} are in different chop states")
            sign = 1 if state[cycle] == 0 else -1
            errors = []
            for k in range(thresholds.COUNT):
                refp, refn = thresholds.references(k)
                pair = columns[refp] - columns[refn]
                now, final = transient.sample(time, pair, [ends[cycle], ends[settled]])
                errors.append(sign * (now - final))
            found[kind][cycle] = errors
    return found


def swap_and_step_errors(header, netlist, folder, vdd):
    """Change of each threshold on a swap cycle (mean of both swap directions) and on a code step,
    in volts on y, with the step that the change was read at.

    The quantizer testbench's own deck runs on the sign-off netlist, so the change comes from the
    real ladder, its drivers, the sign latch, the y swap and the comparators at the corner."""
    body = DECK.read_text().splitlines()
    text = "\n".join([body[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                      *body[1:]]) + "\n"
    if not re.search(r"(?m)^wrdata\s+" + re.escape(DATA), text):
        raise BlockError(f"{DECK} no longer writes {DATA}")
    folder = Path(folder).resolve()
    values = simulate(folder, "quantizer", text, [])
    columns = transient.read_wrdata(folder / DATA, NAMES)
    found = pair_errors(columns, vdd)
    swap = np.mean([found["swap"][cycle] for cycle in SWAPS], axis=0)
    step = np.mean([found["step"][cycle] for cycle in STEPS], axis=0)
    return {"threshold_swap_v": [float(value) for value in swap], "threshold_step_v": [float(value) for value in step],
            "threshold_step_codes": float(STEP_CODES), "cpu_s": values["cpu_s"]}
