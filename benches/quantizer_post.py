import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import transient  # noqa: E402
from model.quantizer import (CHOP, CODE, LSB, NAMES, PERIOD, SETTLED, START, SWAPS, TAPS,  # noqa: E402
                             absorbed_rms, pair_errors, phase1_ends)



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


def latch_timing(data, vdd):
    """Sign latch opening after lat rises, and its closing ahead of the next clks edge, each cycle after reset."""
    time = data["time"]
    after = START + 2 * PERIOD
    opens = transient.crossings(time, data["enable"], vdd / 2)
    closes = transient.crossings(time, data["enable"], vdd / 2, rising=False)
    latches = transient.crossings(time, data["lat"], vdd / 2)
    clocks = transient.crossings(time, data["clks"], vdd / 2)
    delays, margins = [], []
    for start in opens[opens > after]:
        end, latch, clock = closes[closes > start], latches[latches < start], clocks[clocks > start]
        if end.size == 0 or clock.size == 0:
            continue
        if latch.size == 0 or latch[-1] < start - PERIOD / 2 or np.any(opens[opens > start] < end[0]):
            raise ValueError(f"the sign latch opened at {start:g} s out of step with lat")
        delays.append(start - latch[-1])
        margins.append(clock[0] - end[0])
    if len(margins) < len(CHOP) - 1:
        raise ValueError(f"only {len(margins)} sign latch cycles lie between lat and clks edges")
    return np.array(delays), np.array(margins)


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
    signs = transient.logic_word(time, [data["sign"]], vdd, instants)
    if list(signs) != list(chops):
        raise ValueError(f"the latched sign ran {list(signs)} at the latch instants, not chop's {list(chops)}")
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

    # thresholds left by the taps, raw and after the absorbed gain
    found = pair_errors(data, vdd)
    print(f"threshold_settling_mv = {1e3 * max(np.max(np.abs(e)) for e in found['swap'].values()):.5f}")
    print(f"pair_swap_rms_mv = {1e3 * max(absorbed_rms(e) for e in found['swap'].values()):.5f}")
    print(f"pair_step_rms_mv = {1e3 * max(absorbed_rms(e) for e in found['step'].values()):.5f}")

    # bus against the y that the deck drives, with the sign of the decision
    # The bus is read against its sources rather than late in phase 2, which after a swap in phase 2
    # still carries the swap's own tail, and just before the swap still carries the decisions' kickback.
    bus = data["cyp"] - data["cyn"]
    driven = np.array([CODE[cycle] for cycle in CHOP]) * LSB * np.where(signs, -1.0, 1.0)
    settling = (transient.sample(time, bus, np.array(instants)) - driven) / LSB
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

    # sign latch and equaliser
    delays, margins = latch_timing(data, vdd)
    print(f"sign_latch_after_lat_ns = {1e9 * delays.min():.4f}")
    print(f"sign_latch_margin_ns = {1e9 * margins.min():.4f}")
    starts = transient.crossings(time, data["equaliseb"], vdd / 2, rising=False)
    stops = transient.crossings(time, data["equaliseb"], vdd / 2)
    starts, stops = starts[starts > START + 2 * PERIOD], stops[stops > START + 2 * PERIOD]
    if starts.size != 4 or stops.size != 4 or np.any(stops < starts):
        raise ValueError(f"{starts.size} equaliser pulses after reset, not 4")
    print(f"equalise_ns = {1e9 * (stops - starts).min():.4f}")
    print(f"equalise_max_ns = {1e9 * (stops - starts).max():.4f}")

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
