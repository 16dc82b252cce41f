import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import FAILURE, PERIOD, VREFN, VREFP  # noqa: E402
from model.wrap import WRAP_START  # noqa: E402

PROBES = ["qdiff", "xdut.cwtp", "xdut.cwtn", "xdut.cwbp", "xdut.cwbn", "xdut.wq", "xdut.wqb", "xdut.wnx_d",
          "xdut.ph1dd", "ph1", "ph2e", "vrefp", "vrefn", "vcmi", "sump", "sumn"]
VARIANTS = ["drawn", "fine", "uncoupled", "wide_ph2e", "strong_pmos"]

# instants after ph1 rises at which the carry cycle and its twin are compared
INSTANTS = {"before ph1d": 0.6e-9, "carry moved": 1.6e-9, "mid phase 1": 3.5e-9, "end of phase 1": 6.45e-9,
            "ph1 fallen": 6.9e-9, "ph2e risen": 7.4e-9, "read": PERIOD - 3.5e-9}

# nets that move with a carry in phase 1, and the nets whose charge the carry cycle reads
MOVING = {"cwbp", "cwbn", "wq", "wqb", "wnx", "wnxb", "wnx_i", "wnxb_i", "wnx_d", "wnxb_d"}
READ_P = {"cwtp", "sump"}
READ_N = {"cwtn", "sumn"}


def unit_and_wrap(run):
    text = (run / "capacitors" / "int1_capacitors.log").read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(c_\d_\w+)\s*=\s*(\S+)$", text)}
    units = [found[f"c_0_abp{unit}"] for unit in range(16)] + [found[f"c_1_abn{unit}"] for unit in range(16)]
    if len(units) != 32 or "c_0_cwbp" not in found or "c_1_cwbn" not in found:
        raise SystemExit(f"no capacitors in {run}")
    return float(np.mean(units)), (found["c_0_cwbp"] + found["c_1_cwbn"]) / 2


def cross_couplings(netlist):
    """Extracted capacitors from the nets that a carry moves into the read nets, but each wrap capacitor's own."""
    cut, kept = [], []
    inside = False
    for line in netlist.splitlines():
        if line.lower().startswith(".subckt int1_sc "):
            inside = True
        elif line.lower().startswith(".ends") and inside:
            inside = False
        fields = line.split()
        if inside and fields and fields[0].lower().startswith("c") and len(fields) == 4:
            nets = {fields[1], fields[2]}
            own = nets in ({"cwbp", "cwtp"}, {"cwbn", "cwtn"})
            if nets & MOVING and nets & (READ_P | READ_N) and not own:
                cut.append((fields[0], fields[1], fields[2], float(fields[3])))
                continue
        kept.append(line)
    return "\n".join(kept) + "\n", cut


def spice_init(run):
    for parent in run.parents:
        found = parent / "spice" / ".spiceinit"
        if found.exists():
            return found.read_text()
    raise SystemExit(f"no spice/.spiceinit above {run}")


def widened(netlist, pattern, factor):
    """Every extracted device whose drain, gate and source match pattern, made factor times as wide."""
    def scale(match):
        line = match.group(0)
        for key in ("w", "ad", "as"):
            value = re.search(rf"\b{key}=([0-9.]+)([up])", line)
            line = line.replace(value.group(0), f"{key}={float(value.group(1)) * factor:g}{value.group(2)}")
        return line
    result, count = re.subn(rf"(?m)^X\S+ {pattern} .*$", scale, netlist)
    if count == 0:
        raise SystemExit(f"no device matches {pattern}")
    return result


def edited(text, old, new):
    if old not in text:
        raise SystemExit(f"the twin-cycle deck has no '{old}'")
    return text.replace(old, new)


def variant_deck(run, name, folder):
    if name not in VARIANTS:
        raise SystemExit(f"unknown variant {name}, choose from {', '.join(VARIANTS)}")
    deck = (run / "wrap" / "wrap_error.sp").read_text()
    netlist = (run / "cells.spice").read_text()
    folder.mkdir(parents=True, exist_ok=True)

    # variants of the copy
    if name == "fine":
        deck = edited(deck, ".option method=trap reltol=2e-3", ".option method=gear reltol=1e-5 abstol=1e-14")
        deck, count = re.subn(r"(?m)^tran 10p (\S+) 0 200p$", r"tran 2p \1 0 10p", deck)
        if count != 1:
            raise SystemExit("the twin-cycle deck has no tran line to refine")
    if name == "uncoupled":
        netlist, cut = cross_couplings(netlist)
        if not cut:
            raise SystemExit("no cross coupling found to cut")
        (folder / "cut.txt").write_text("".join(f"{c[0]} {c[1]} {c[2]} {c[3]:.4e}\n" for c in cut))
    if name == "wide_ph2e":
        netlist = widened(netlist, r"vcmi ph2e cwt[pn] vss", 3)
    if name == "strong_pmos":
        netlist = widened(netlist, r"cwb[pn] wqb? vrefp vdd", 2)

    # probes
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(spice_init(run))
    deck = edited(deck, str(run / "cells.spice"), str(folder / "cells.spice"))
    saves = " ".join(f"v({probe})" for probe in PROBES)
    deck, count = re.subn(r"(?m)^save .*$", f"save {saves}", deck)
    if count != 1:
        raise SystemExit("the twin-cycle deck has no save line")
    deck = edited(deck, ".endc", f"wrdata probes.dat {saves}\n.endc")
    (folder / "probe.sp").write_text(deck)
    return folder / "probe.sp"


def read_probes(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(PROBES) or len(data) < 100:
        raise SystemExit(f"{path} does not hold the {len(PROBES)} probes")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(PROBES)}


def breakdown(time, probes, unit, cw, vref=VREFP - VREFN):
    """Carry-up and carry-down errors in units at each of INSTANTS, each carry cycle against its twin."""
    qdiff = probes["qdiff"] * 1e-12
    if time[-1] < WRAP_START + 8 * PERIOD - 3.5e-9:
        raise SystemExit("the transient stops before the last carry cycle is read")

    def cycle_start(cycle):
        return WRAP_START + cycle * PERIOD - 50e-12

    def charge(cycle, instant):
        start = cycle_start(cycle) - 3.5e-9
        return np.interp(cycle_start(cycle) + instant, time, qdiff) - np.interp(start, time, qdiff)

    sign = np.sign(charge(2, INSTANTS["read"]) - charge(1, INSTANTS["read"]))
    rows = []
    for label, instant in INSTANTS.items():
        up = sign * (charge(6, instant) - charge(4, instant)) / vref
        down = sign * (charge(7, instant) - charge(5, instant)) / vref
        rows.append((label, (up - cw) / unit, (down + cw) / unit))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="corner folder of a plain model run")
    parser.add_argument("out", type=Path)
    parser.add_argument("variants", nargs="+")
    arguments = parser.parse_args()
    run = arguments.run.resolve()
    unit, cw = unit_and_wrap(run)

    for name in arguments.variants:
        folder = (arguments.out / name).resolve()
        deck = variant_deck(run, name, folder)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / "probe.log").write_text(result.stdout + result.stderr)
        log = result.stdout + result.stderr
        if result.returncode != 0 or FAILURE.search(log) or not (folder / "probes.dat").exists():
            raise SystemExit(f"{name}: ngspice failed, see {folder / 'probe.log'}")
        time, probes = read_probes(folder / "probes.dat")
        print(f"{name}: unit {unit * 1e15:.3f} fF, cw {cw * 1e15:.3f} fF")
        for label, up, down in breakdown(time, probes, unit, cw):
            print(f"  {label:16s} up {up:+.4f}  down {down:+.4f}")


if __name__ == "__main__":
    main()
