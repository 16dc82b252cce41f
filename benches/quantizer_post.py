import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import transient  # noqa: E402

PERIOD = 14.2e-9
START = 5e-9
LSB = 0.0375
TAPS = [f"tp{k}" for k in range(8)] + [f"tn{k}" for k in range(8)]
NAMES = ["ph1", "chop", "yp", "yn", "cyp", "cyn", "short", "vrefp", "vrefn", "top", "bottom", "ip", "in",
         *TAPS, *(f"q{k}" for k in range(16))]

# chop and y of each cycle from 2 on, as the deck drives them
CHOP = {2: 0, 3: 0, 4: 1, 5: 1, 6: 1, 7: 0, 8: 1, 9: 0}
CODE = {2: 2, 3: 2, 4: 2, 5: 2, 6: 2, 7: 2, 8: 6, 9: -6}

# each swap cycle against a settled cycle of the same state and the same y
SWAPS = {4: 6, 7: 3}
SETTLED = {0: 3, 1: 6}


def phase1_ends(time, phase1, vdd):
    falls = transient.crossings(time, phase1, vdd / 2, rising=False)
    ends = {}
    for cycle in CHOP:
        inside = falls[(falls > START + cycle * PERIOD) & (falls < START + (cycle + 1) * PERIOD)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} ends of phase 1 in cycle {cycle}")
        ends[cycle] = inside[0]
    return ends


def driver_resistances(data, instant, state):
    """Top and bottom driver resistances of one chop state, from the ladder's own reference currents."""
    at = {name: transient.sample(data["time"], data[name], [instant])[0]
          for name in ("vrefp", "vrefn", "top", "bottom", "ip", "in")}
    source, sink = at["ip"], -at["in"]
    if min(source, sink) <= 0 or abs(source - sink) > 0.05 * source:
        raise ValueError(f"ladder currents of {source:g} and {sink:g} A do not match")
    if state == 0:
        return (at["vrefp"] - at["top"]) / source, (at["bottom"] - at["vrefn"]) / sink
    return (at["top"] - at["vrefn"]) / sink, (at["vrefp"] - at["bottom"]) / source


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = transient.read_wrdata(folder / "quantizer.dat", NAMES)
    time = data["time"]
    ends = phase1_ends(time, data["ph1"], vdd)
    instants = [ends[cycle] for cycle in CHOP]

    # sequence and decisions
    chops = transient.logic_word(time, [data["chop"]], vdd, instants)
    if list(chops) != list(CHOP.values()):
        raise ValueError(f"chop ran {list(chops)}, not {list(CHOP.values())}")
    decided = np.array(instants) + 3e-9
    errors = 0
    for cycle, at, chop in zip(CHOP, decided, chops):
        thermometer = [int(transient.logic_word(time, [data[f"q{k}"]], vdd, [at])[0]) ^ int(chop) for k in range(16)]
        if thermometer != sorted(thermometer, reverse=True) or sum(thermometer) - 8 != CODE[cycle]:
            errors += 1
            print(f"cycle {cycle}: thermometer {thermometer} for code {CODE[cycle]}", file=sys.stderr)
    print(f"code_errors = {errors}")

    # taps at the end of phase 1 against a settled cycle
    worst = 0.0
    for swap, settled in SWAPS.items():
        for tap in TAPS:
            now, final = transient.sample(time, data[tap], [ends[swap], ends[settled]])
            worst = max(worst, abs(now - final))
    print(f"tap_settling_mv = {1e3 * worst:.5f}")

    # the same for each pair's difference, which sets the threshold
    worst = 0.0
    for swap, settled in SWAPS.items():
        for k in range(8):
            pair = data[f"tp{k}"] - data[f"tn{k}"]
            now, final = transient.sample(time, pair, [ends[swap], ends[settled]])
            worst = max(worst, abs(now - final))
    print(f"threshold_settling_mv = {1e3 * worst:.5f}")

    # bus against its value late in phase 2
    bus = data["cyp"] - data["cyn"]
    held = np.array([START + (cycle + 1) * PERIOD - 0.5e-9 for cycle in CHOP])
    settling = transient.settling_error(time, bus, np.array(instants), held, LSB)
    print(f"bus_settling_lsb = {np.max(np.abs(settling)):.5f}")
    swaps = [index for index, cycle in enumerate(CHOP) if cycle in SWAPS or cycle in (8, 9)]
    print(f"bus_settling_swap_lsb = {np.max(np.abs(settling[swaps])):.5f}")

    # bus short
    rises = transient.crossings(time, data["short"], vdd / 2)
    falls = transient.crossings(time, data["short"], vdd / 2, rising=False)
    rises = rises[rises > START + 2 * PERIOD]
    falls = falls[falls > START + 2 * PERIOD]
    if rises.size != 4 or falls.size != 4 or np.any(falls < rises):
        raise ValueError(f"{rises.size} bus shorts after reset, not 4")
    widths = falls - rises
    print(f"short_ns = {1e9 * widths.min():.4f}")
    print(f"short_max_ns = {1e9 * widths.max():.4f}")

    # end drivers in both states
    total, difference = 0.0, 0.0
    for state, cycle in SETTLED.items():
        top, bottom = driver_resistances(data, ends[cycle], state)
        print(f"driver_top_{state}_ohm = {top:.2f}")
        print(f"driver_bottom_{state}_ohm = {bottom:.2f}")
        total = max(total, top + bottom)
        difference = max(difference, abs(top - bottom))
    print(f"driver_sum_ohm = {total:.2f}")
    print(f"driver_difference_ohm = {difference:.2f}")


if __name__ == "__main__":
    main()
