import os
import re
import subprocess
from pathlib import Path

import numpy as np

VREFP, VREFN, VCM, VCMI = 0.85, 0.25, 0.55, 0.30
UNITS = 16
PERIOD = 1 / 70.4e6

# wire that levels/int1.spice adds to each first summing node, and int2_sc to each of its own
LEVEL_WIRE = 8e-15
INT2_WIRE = 15e-15

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURE = re.compile(r"(?im)^(error|.*aborted|.*timestep too small|.*no such vector|.*could not find|.*failed!"
                     r"|.*transient op started)")


class BlockError(RuntimeError):
    pass


def simulate(folder, name, deck, expected):
    """Run one deck in its own ngspice process and return the figures it printed as name = value.

    A failed measure, an error or a missing expected figure fails the run, so no figure can
    come from an earlier analysis of the same deck.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    start = os.times()
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    finish = os.times()
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or FAILURE.search(log):
        raise BlockError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [key for key in expected if key not in figures]
    if missing:
        raise BlockError(f"{name}: no value for {', '.join(missing[:5])}, see {folder / (name + '.log')}")
    values = {}
    for key, found in figures.items():
        if not np.all(np.isfinite(found)):
            raise BlockError(f"{name}: {key} is not finite")
        values[key] = found[0] if len(found) == 1 else found
    values["cpu_s"] = (finish[2] + finish[3]) - (start[2] + start[3])
    return values


def exposed(netlist, cell, nets):
    """The netlist text with the given inner nets of one cell added to its ports."""
    text = Path(netlist).read_text()
    pattern = re.compile(rf"(?im)^(\.subckt\s+{cell}\s[^\n]*(?:\n\+[^\n]*)*)")
    match = pattern.search(text)
    if not match:
        raise BlockError(f"no subcircuit {cell} in {netlist}")
    head = match.group(1)
    ports = head.split()[2:]
    body = text[match.end():text.lower().index(".ends", match.end())]
    for net in nets:
        if net in ports or not re.search(rf"(?m)\s{re.escape(net)}(\s|$)", body):
            raise BlockError(f"{cell} has no inner net {net}")
    return text[:match.start()] + head + " " + " ".join(nets) + text[match.end():]


def header_temperature(header):
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", Path(header).read_text())
    if not match:
        raise BlockError(f"no .temp in {header}")
    return float(match.group(1))

