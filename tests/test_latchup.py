"""Latch-up tie distance of the drawn cells (LU.a and LU.b, every part of an active area).

The cells are drawn afresh into a temporary folder by layout/draw.py in the Python that has the
klayout module and gdstk ($PYTHON_EXE). A planted fault leaves out the substrate tie above the
OTA's NMOS row, and the check must find the parts of its tallest devices that lose their reach.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from layout.latchup import out_of_reach  # noqa: E402

CELLS = ["ota", "int1_sc"]
PLANTED = ROOT / "tests" / "faults" / "ota_upper_tie.patch"


def draw(layout_dir, out):
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(layout_dir / "draw.py"), str(out)], check=True, capture_output=True, text=True)
    return {cell: out / f"{cell}.gds" for cell in CELLS}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(ROOT / "layout", tmp_path_factory.mktemp("drawn") / "gds")


@pytest.mark.parametrize("cell", CELLS)
def test_every_active_part_within_reach_of_a_tie(drawn, cell):
    found = out_of_reach(drawn[cell])
    assert found == {"LU.b": [], "LU.a": []}


def test_planted_missing_upper_tie_is_found(tmp_path):
    copy = tmp_path / "copy"
    for part in ("layout", "cells"):  # the drawing reads the cells' netlists
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(PLANTED)], cwd=copy, check=True, capture_output=True, text=True)
    found = out_of_reach(draw(copy / "layout", tmp_path / "gds")["ota"])
    assert found["LU.a"] == []
    # the upper 1.55 um of each 20 um finger group of XM28, XM12 and XM13
    assert len(found["LU.b"]) == 5
    assert all(abs(y0 - 18.45) < 1e-6 and abs(y1 - 20.0) < 1e-6 for _, y0, _, y1 in found["LU.b"])
