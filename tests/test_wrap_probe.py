import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import wrap_probe  # noqa: E402
from model.spice import PERIOD, VREFN, VREFP  # noqa: E402
from model.wrap import WRAP_START  # noqa: E402

EXTRACTED = """* extracted
.subckt int1_sc cwtp cwtn sump sumn cwbp cwbn wq vrefp vdd
X1 cwbp wq vrefp vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X2 cwbp wq vrefn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
C1 cwbn cwtp 1.2e-16
C2 cwbp cwtp 1.1e-14
C3 abn0 cwtp 6.5e-18
C4 cwbp sump 1.3e-16
C5 wq cwtn 2.0e-17
.ends
C9 cwbn cwtp 1e-15
"""
UNIT = 40e-15
WRAP = 16.01 * UNIT
VREF = VREFP - VREFN


def test_widened_scales_width_and_areas_only():
    text = wrap_probe.widened(EXTRACTED, r"cwb[pn] wqb? vrefp vdd", 2)
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    assert "w=8u" in line and "ad=1.52p" in line and "as=1.52p" in line
    assert "l=0.13u" in line and "pd=4.38u" in line
    assert "X2 cwbp wq vrefn vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u" in text


def test_widened_refuses_a_pattern_that_matches_nothing():
    with pytest.raises(SystemExit):
        wrap_probe.widened(EXTRACTED, r"vcmi ph2e cwt[pn] vss", 3)


def test_cross_couplings_cut_only_the_carry_nets_into_the_read_nets():
    text, cut = wrap_probe.cross_couplings(EXTRACTED)
    assert sorted(name for name, *_ in cut) == ["C1", "C4", "C5"]
    assert "C2 cwbp cwtp" in text and "C3 abn0 cwtp" in text
    assert "C9 cwbn cwtp" in text


def twin_cycles(error_up, error_down, polarity=1):
    """qdiff of the eight-cycle sequence, each cycle's charge landing at ph1d, on 1 pF."""
    steps = [0, UNIT * VREF, 0, -15 * UNIT * VREF, 15 * UNIT * VREF]
    steps += [steps[3] + (WRAP + error_up * UNIT) * VREF, steps[4] - (WRAP - error_down * UNIT) * VREF]
    time = np.arange(0, WRAP_START + 8.5 * PERIOD, 10e-12)
    charge = np.zeros_like(time)
    for cycle, step in enumerate(steps, start=1):
        charge[time >= WRAP_START + cycle * PERIOD + 1e-9] += step
    return time, {"qdiff": polarity * charge / 1e-12}


@pytest.mark.parametrize("polarity", [1, -1])
def test_breakdown_reads_known_carry_errors(polarity):
    time, probes = twin_cycles(-0.010, 0.020, polarity)
    rows = dict((label, (up, down)) for label, up, down in wrap_probe.breakdown(time, probes, UNIT, WRAP))
    assert rows["read"][0] == pytest.approx(-0.010, abs=1e-6)
    assert rows["read"][1] == pytest.approx(0.020, abs=1e-6)
    assert rows["before ph1d"][0] == pytest.approx(-16.01, abs=1e-6)


def test_breakdown_refuses_a_short_transient():
    time, probes = twin_cycles(0.0, 0.0)
    keep = time < WRAP_START + 6 * PERIOD
    with pytest.raises(SystemExit):
        wrap_probe.breakdown(time[keep], {"qdiff": probes["qdiff"][keep]}, UNIT, WRAP)


def test_read_probes_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "probes.dat"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(SystemExit):
        wrap_probe.read_probes(path)


def test_unknown_variant_fails(tmp_path):
    with pytest.raises(SystemExit):
        wrap_probe.variant_deck(tmp_path, "ideal", tmp_path / "out")
