import numpy as np
import pytest

from model import amplifiers, capacitors, charge, spice, wrap

NETLIST = """* cells
.subckt other a b
r1 a b 1k
.ends
.subckt cell in out
+ vdd vss
r1 in mid 1k
r2 mid out 1k
c1 mid vss 1f
.ends
"""


def test_exposed_adds_inner_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    text = spice.exposed(path, "cell", ["mid"])
    assert ".subckt cell in out\n+ vdd vss mid\n" in text
    assert ".subckt other a b\n" in text


def test_exposed_refuses_unknown_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(spice.BlockError):
        spice.exposed(path, "cell", ["nowhere"])
    with pytest.raises(spice.BlockError):
        spice.exposed(path, "cell", ["out"])
    with pytest.raises(spice.BlockError):
        spice.exposed(path, "missing", ["mid"])


def test_transfer_points_span_the_output():
    inputs = np.linspace(-1e-3, 1e-3, 201)
    outputs = 0.5 * np.tanh(inputs / 3e-4)
    chosen, levels = amplifiers.transfer_points(inputs, outputs, count=11)
    assert len(chosen) == len(levels) == 11
    assert chosen[0] == pytest.approx(-1e-3) and chosen[-1] == pytest.approx(1e-3)
    assert np.all(np.diff(chosen) > 0)
    assert np.allclose(np.interp(chosen, inputs, outputs), levels, atol=2e-3)


def test_transfer_points_refuse_a_fold():
    inputs = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(spice.BlockError):
        amplifiers.transfer_points(inputs, np.sin(inputs * 4e3))


def _carry_charges(units, array, up_excess, down_excess, vref=0.6, idle_units=-0.01):
    """Charges of WRAP_SEQUENCE's cycles after reset, from a transient array and each carry's excess over it.

    In the loop a selected unit takes charge out, so every charge here has the sign -1. The
    excesses are in units of the transient array's mean unit.
    """
    unit = array / 16
    idle = idle_units * units.mean() * vref
    sixteen_to_none, none_to_sixteen = idle + array * vref, idle - array * vref
    return [idle, idle - units[0] * vref, idle - (array - units[0]) * vref, sixteen_to_none, none_to_sixteen,
            sixteen_to_none - (array + up_excess * unit) * vref, none_to_sixteen + (array - down_excess * unit) * vref]


def test_carry_errors_against_the_transient_array():
    units = np.full(16, 40e-15)
    units[3] = 40.1e-15
    caps = {"cu_f": list(units), "cw_f": 641e-15}
    array = units.sum() * 0.998
    found = wrap.carry_errors(_carry_charges(units, array, 0.05, 0.02), 0.6, caps)
    assert found["net_wrap_error_transient_units"] == pytest.approx(0.015, abs=1e-9)
    assert found["array_over_ac"] == pytest.approx(0.998)
    assert found["array_transient_f"] == pytest.approx(array)
    # scaled to the small-signal array, less the small-signal Cw
    assert found["wrap_error_up_units"] == pytest.approx(16.05 - 641 / units.mean() * 1e-15, abs=1e-9)
    assert found["wrap_error_down_units"] == pytest.approx(-15.98 + 641 / units.mean() * 1e-15, abs=1e-9)
    assert wrap.net_wrap_error(found["wrap_error_up_units"], found["wrap_error_down_units"],
                               caps["cw_f"] / units.sum()) == pytest.approx(0.015, abs=1e-9)
    assert found["unit_step_ratio"] == pytest.approx(1.0)
    assert found["idle_units"] == pytest.approx(0.01)


def test_carry_errors_read_against_a_given_array():
    units = np.full(16, 40e-15)
    caps = {"cu_f": list(units), "cw_f": 640e-15}
    charges = _carry_charges(units, units.sum(), 0.0, 0.0)
    assert wrap.carry_errors(charges, 0.6, caps)["net_wrap_error_transient_units"] == pytest.approx(0.0, abs=1e-9)
    smaller = wrap.carry_errors(charges, 0.6, caps, array_f=units.sum() * 0.998)
    assert smaller["net_wrap_error_transient_units"] == pytest.approx(16 / 0.998 - 16, abs=1e-9)
    assert smaller["array_over_ac"] == pytest.approx(0.998)


@pytest.mark.parametrize("array", [0.0, -1e-15, float("nan")])
def test_carry_errors_refuse_an_array_without_charge(array):
    units = np.full(16, 40e-15)
    caps = {"cu_f": list(units), "cw_f": 640e-15}
    with pytest.raises(spice.BlockError):
        wrap.carry_errors(_carry_charges(units, units.sum(), 0.0, 0.0), 0.6, caps, array_f=array)
    flat = _carry_charges(units, units.sum(), 0.0, 0.0)
    flat[3] = flat[4] = flat[0]
    with pytest.raises(spice.BlockError):
        wrap.carry_errors(flat, 0.6, caps)


def test_trim_bits_are_sign_and_magnitude():
    assert wrap.trim_bits(0) == [0, 0, 0, 0, 0]
    assert wrap.trim_bits(5) == [1, 0, 1, 0, 0]
    assert wrap.trim_bits(-5) == [1, 0, 1, 0, 1]
    assert wrap.trim_bits(-15) == [1, 1, 1, 1, 1]
    for code in (16, -16, 2.0):
        with pytest.raises(ValueError):
            wrap.trim_bits(code)


def test_trim_figures_step_and_the_smaller_move():
    found = wrap.trim_figures(0.001, 0.031, -0.033, 15)
    assert found["trim_step_units"] == pytest.approx(0.064 / 30)
    assert found["trim_range_units"] == pytest.approx(0.030)
    assert found["trim_high_units"] == pytest.approx(0.030)
    assert found["trim_low_units"] == pytest.approx(-0.034)
    other = wrap.trim_figures(-0.001, 0.033, -0.031, 15)
    assert other["trim_range_units"] == pytest.approx(0.030)


def test_trim_figures_show_a_trim_of_the_wrong_sign():
    found = wrap.trim_figures(0.0, -0.03, 0.03, 15)
    assert found["trim_step_units"] == pytest.approx(-0.002)
    assert found["trim_range_units"] == pytest.approx(-0.03)


def test_trim_figures_refuse_a_missing_value():
    with pytest.raises(ValueError):
        wrap.trim_figures(0.0, float("nan"), -0.03, 15)
    with pytest.raises(ValueError):
        wrap.trim_figures(0.0, None, -0.03, 15)
    with pytest.raises(ValueError):
        wrap.trim_figures(0.0, 0.03, -0.03, 0)


def test_simulate_reads_figures_and_refuses_missing_ones(tmp_path):
    deck = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
print half
.endc
.end
"""
    values = spice.simulate(tmp_path, "divider", deck, ["half"])
    assert values["half"] == pytest.approx(0.75)
    with pytest.raises(spice.BlockError):
        spice.simulate(tmp_path, "divider", deck, ["half", "other"])


def _loop_record(wrap_excess_units):
    """Waveforms of the first integrator at +0.5 FS, four units a cycle and a carry every fourth,
    whose held charge obeys the capacitors, with an excess on each carry."""
    vdd, vref, unit_cap, period, step = 1.2, 0.6, 40e-15, spice.PERIOD, 0.02e-9
    units = np.full((16, 2), unit_cap)
    caps = {"cs_f": 16 * unit_cap, "cw_f": 16 * unit_cap, "cf1_f": 320e-15,
            "sides": {"cu": units, "cf1": np.array([320e-15, 320e-15]), "cp1": np.array([0.0, 0.0])}}
    cycles = np.arange(24)
    level = (4 * cycles) % 16
    carry = np.r_[False, level[1:] < level[:-1]]
    waiting = np.r_[1.0, np.where(level[:-1] >= 8, -1.0, 1.0)]

    # held charge a cycle: Cs brings -0.15 V of input, Cw its plate's move, and each carry the excess
    from_cw = np.where(carry, -16 * unit_cap * vref * waiting, 0.0)
    moved = -0.15 * 16 * unit_cap + from_cw + np.where(carry, wrap_excess_units * unit_cap * vref, 0.0)
    held = np.cumsum(moved)
    selected = level[None, :] > np.arange(16)[:, None]
    array = np.sum(unit_cap * (np.where(selected, 0.25, 0.85) - np.where(selected, 0.85, 0.25)), axis=0) / 2
    x1 = 2 * (array - held) / 320e-15

    time = np.arange(0, 24 * period, step)
    cycle = np.minimum((time / period).astype(int), 23)
    phase = time - cycle * period
    phase1 = (phase >= 0.3e-9) & (phase < 6.9e-9)
    plate = np.where(phase1, np.where(carry[cycle], -waiting[cycle], waiting[cycle]),
                     np.where(level[cycle] >= 8, -1.0, 1.0))
    constant = {"v(vrefp)": 0.85, "v(vrefn)": 0.25, "v(vinp)": 0.7, "v(vinn)": 0.4, "v(xdsm.xint1.sump)": 0.3,
                "v(xdsm.xint1.sumn)": 0.3}
    data = {name: np.full(time.size, value) for name, value in constant.items()}
    data.update({"time": time, "v(xdsm.ph1)": np.where(phase1, vdd, 0.0),
                 "v(wcar)": np.where(carry[cycle], vdd, 0.0), "v(wlev)": np.where(level[cycle] >= 8, vdd, 0.0),
                 "v(xdsm.xint1.xsc.cwbp)": 0.55 + plate * vref / 2, "v(xdsm.xint1.xsc.cwbn)": 0.55 - plate * vref / 2,
                 "v(xdsm.x1p)": 0.55 + x1[cycle] / 2, "v(xdsm.x1n)": 0.55 - x1[cycle] / 2})
    for index in range(16):
        data[f"v(sel{index})"] = np.where(selected[index, cycle], vdd, 0.0)
    return data, caps


@pytest.mark.parametrize("excess", [0.0, 0.04, -0.03])
def test_carry_errors_from_run_finds_the_excess(excess):
    data, caps = _loop_record(excess)
    found = wrap.carry_errors_from_run(data, caps, 1.2, 2 * spice.PERIOD, 0.0)
    assert found["up_cycles"] >= 4 and found["down_cycles"] == 0
    assert found["wrap_error_down_units"] is None
    assert found["wrap_error_up_units"] == pytest.approx(excess, abs=1e-6)
    assert found["residual_spread_units"] < 1e-6


def test_transcapacitances_reads_each_plate(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(""".subckt pair sum bias
c1 sum plate1 40.123f
c2 sum plate2 39.877f
c3 sum bias 5f
r1 plate1 bias 1k
r2 plate2 bias 1k
.ends
""")
    text = spice.exposed(cells, "pair", ["plate1", "plate2"])
    holds = {"sum": 0.3, "plate1": 0.25, "plate2": 0.85}
    (found,), _ = capacitors.transcapacitances(tmp_path, "pair", tmp_path / "header.spice", text,
                                           "xdut sum bias plate1 plate2 pair", {"bias": 0.5}, holds, ["sum"])
    assert found["plate1"] == pytest.approx(40.123e-15, rel=1e-5)
    assert found["plate2"] == pytest.approx(39.877e-15, rel=1e-5)
    assert found["total"] == pytest.approx(85e-15, rel=1e-5)


@pytest.mark.parametrize("up, down, ratio, expected", [
    (0.012, -0.012, 1.0, 0.012),
    (-0.012, 0.012, 1.0, -0.012),
    (-0.0122, 0.0123, 1.00053, -0.00377),
    (0.01, 0.01, 1.0, 0.0),
    (0.0, 0.0, 0.999, -0.016),
])
def test_net_wrap_error(up, down, ratio, expected):
    assert wrap.net_wrap_error(up, down, ratio) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("up, down, ratio", [(float("nan"), 0.0, 1.0), (0.0, None, 1.0), (0.0, 0.0, 0.0)])
def test_net_wrap_error_refuses_garbled_input(up, down, ratio):
    with pytest.raises(ValueError):
        wrap.net_wrap_error(up, down, ratio)


def _charge_cycles(sign, idle_units, cs, unit, vref=0.6):
    """Charges of the input-charge sequence's cycles after reset, from an ideal Cs, unit and idle charge."""
    sequence = charge.CHARGE_SEQUENCE
    charges = []
    for cycle in range(1, len(sequence)):
        step = sequence[cycle][0] - sequence[cycle - 1][0]
        delivered = sequence[cycle - 1][1]
        charges.append(sign * ((step + idle_units) * unit * vref - cs * delivered / 2))
    return charges


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("idle, ratio", [(-0.025, 0.99), (0.01, 1.004)])
def test_charge_figures_find_idle_charge_and_ratio(sign, idle, ratio):
    unit = 40e-15
    caps = {"cs_f": 16 * unit, "cu_f": [unit] * 16}
    found = charge.charge_figures(_charge_cycles(sign, idle, ratio * 16 * unit, unit), 0.6, caps)
    assert found["idle_units"] == pytest.approx(idle, abs=1e-9)
    assert found["cs_over_array_transient"] == pytest.approx(ratio, rel=1e-9)
    assert found["cu_transient_f"] == pytest.approx(unit, rel=1e-9)
    assert found["cs_over_array_ac"] == pytest.approx(1.0)
    assert found["idle_spread_units"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edit", [lambda charges: charges[:-1],
                                  lambda charges: charges[:3] + [float("nan")] + charges[4:],
                                  lambda charges: [0.0] * len(charges)])
def test_charge_figures_refuse_garbled_charges(edit):
    unit = 40e-15
    caps = {"cs_f": 16 * unit, "cu_f": [unit] * 16}
    with pytest.raises(spice.BlockError):
        charge.charge_figures(edit(_charge_cycles(1, -0.02, 16 * unit, unit)), 0.6, caps)


def test_charge_figures_refuse_a_missing_reference():
    unit = 40e-15
    caps = {"cs_f": 16 * unit, "cu_f": [unit] * 16}
    with pytest.raises(spice.BlockError):
        charge.charge_figures(_charge_cycles(1, -0.02, 16 * unit, unit), float("nan"), caps)


def test_input_steps_ramp_then_move_in_phase_one():
    text = charge.input_steps([0.55, 0.55, 0.7, 0.4])
    points = [float(value) for value in text[len("pwl("):-1].split()]
    times, levels = points[0::2], points[1::2]
    assert (times[0], levels[0]) == (0.0, 0.0)
    assert (times[1], levels[1]) == (4e-9, 0.55)
    assert levels[2:] == [0.55, 0.7, 0.7, 0.4]
    for cycle, edge in ((2, times[2]), (3, times[4])):
        assert edge == pytest.approx(wrap.WRAP_START + cycle * spice.PERIOD + 2e-9 - 40e-12, abs=1e-13)
