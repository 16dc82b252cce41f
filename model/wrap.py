from pathlib import Path

import numpy as np

from measure.transient import crossings
from model.run import TRIM_BITS, TRIM_HIGH
from model.spice import LEVEL_WIRE, PERIOD, UNITS, VCM, VCMI, VREFN, VREFP, BlockError, simulate

WRAP_START = 6e-9
# per cycle: selected units, wlev, wcar. After reset, idle and one unit, each carry cycle has a
# twin that makes the same array step without a carry, so the pair's difference is the wrap's
# own charge: sixteen, none, sixteen, carry up to none, carry down to sixteen. The twins step all
# sixteen units down and up, which is the array's charge that a carry must restore.
WRAP_SEQUENCE = [(0, 0, 0), (0, 0, 0), (1, 0, 0), (16, 1, 0), (0, 0, 0), (16, 1, 0), (0, 0, 1), (16, 1, 1)]
# The same carry cycles and twins again at each end code of the trim, after a cycle that holds
# sixteen units while the new code settles.
TRIM_CYCLES = [(16, 1, 0), (0, 0, 0), (16, 1, 0), (0, 0, 1), (16, 1, 1)]
TRIM_END = TRIM_HIGH
TRIM_CODES = (TRIM_END, -TRIM_END)


def wrap_error(header, netlist, folder, vdd, caps):
    """Charge of the two carry cycles against the array's sixteen units, and the trim.

    The summing nodes are held at vcmi and the charge into them is integrated on 1 pF, as in
    benches/int1_cell.sp, over a cut sequence of eight cycles with the phases of that testbench.
    A carry cycle less its twin without a carry is the wrap's own charge, and the twins' steps
    of all sixteen units are the reference that it is read against. The carry cycles then run
    again at the trim's two end codes, which give its step and range against the same array.
    """
    sequence = list(WRAP_SEQUENCE)
    codes = [0] * len(WRAP_SEQUENCE)
    for code in TRIM_CODES:
        sequence += TRIM_CYCLES
        codes += [code] * len(TRIM_CYCLES)
    cycles = len(sequence)
    selects = []
    for unit in range(UNITS):
        levels = [vdd * int(count > unit) for count, _, _ in sequence]
        selects.append(f"vsel{unit} sel{unit} 0 {selector_steps(levels)}")
    wlev = selector_steps([vdd * level for _, level, _ in sequence])
    wcar = selector_steps([vdd * carry for _, _, carry in sequence])
    bits = [trim_bits(code) for code in codes]
    for bit in range(TRIM_BITS):
        selects.append(f"vtrim{bit} trim{bit} 0 {selector_steps([vdd * word[bit] for word in bits])}")
    inputs = ["vin in0 0 pwl(0 0 4n %g)" % VCM, "rinp in0 vinp 50", "rinn in0 vinn 50"]
    selects += [f"vwlev wlev 0 {wlev}", f"vwcar wcar 0 {wcar}"]
    controls = "wlev wcar trim0 trim1 trim2 trim3 trim4"
    charges, values = cycle_charges(folder, "wrap_error", "int1_sc charge of the carry cycles", header, netlist,
                                    vdd, cycles, inputs, selects, controls)
    zero = carry_errors(charges[:len(WRAP_SEQUENCE) - 1], values["vref_at_cell"], caps)
    moved = {}
    for group, code in enumerate(TRIM_CODES):
        first = len(WRAP_SEQUENCE) - 1 + group * len(TRIM_CYCLES)
        _, sixteen_to_none, none_to_sixteen, up, down = charges[first:first + len(TRIM_CYCLES)]
        twins = charges[:3] + [sixteen_to_none, none_to_sixteen, up, down]
        found = carry_errors(twins, values["vref_at_cell"], caps, array_f=zero["array_transient_f"])
        moved[code] = found["net_wrap_error_transient_units"]
    trim = trim_figures(zero["net_wrap_error_transient_units"], moved[TRIM_END], moved[-TRIM_END], TRIM_END)
    return zero | trim | {"cpu_s": values["cpu_s"]}


def cycle_charges(folder, name, title, header, netlist, vdd, cycles, inputs, sources, controls):
    """Differential charge out of int1_sc's held summing nodes in each cycle after reset, and the run's values.

    The summing nodes are held at vcmi and the charge into them is integrated on 1 pF, with the
    phases of benches/int1_cell.sp. inputs drive vinp and vinn, sources every control that
    controls names (the wrap level and carry and the five trim lines, in the cell's order).
    """
    stop = WRAP_START + cycles * PERIOD - 3.4e-9
    reads = []
    for cycle in range(1, cycles):
        start = WRAP_START + cycle * PERIOD - 3.55e-9
        reads.append(f"meas tran qa{cycle} find v(qdiff) at={start:.5e}")
        reads.append(f"meas tran qb{cycle} find v(qdiff) at={start + PERIOD:.5e}")
        reads.append(f"let charge{cycle} = (qb{cycle} - qa{cycle}) * 1p")
        reads.append(f"print charge{cycle}")
    newline = "\n"
    deck = f"""{title}
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.option method=trap reltol=2e-3
.param tclk={PERIOD:.6e} t0={WRAP_START:g}

vsup sup 0 pwl(0 0 4n {vdd})
rsup sup vdd 0.1
vrefp0 refp0 0 pwl(0 0 4n {VREFP})
rrefp refp0 vrefp 2
vrefn0 refn0 0 pwl(0 0 4n {VREFN})
rrefn refn0 vrefn 2
vcm0 cm0 0 pwl(0 0 4n {VCM})
rcm cm0 vcm 2
vcmi0 cmi0 0 pwl(0 0 4n {VCMI})
rcmi cmi0 vcmi 2
cdrefp vrefp 0 50p
cdrefn vrefn 0 50p
cdcm vcm 0 50p
cdcmi vcmi 0 50p

* summing nodes held, outputs at vcm
vholdp holdp 0 pwl(0 0 4n {VCMI})
rholdp holdp sump 20
vholdn holdn 0 pwl(0 0 4n {VCMI})
rholdn holdn sumn 20
vout out0 0 pwl(0 0 4n {VCM})
routp out0 outp 5
routn out0 outn 5
{newline.join(inputs)}

* differential charge out of the summing nodes, on 1 pF
fqp 0 qdiff vholdp 0.5
fqn qdiff 0 vholdn 0.5
cqdiff qdiff 0 1p
rqdiff qdiff 0 1t

* phases with the clkgen timing at tt, as in benches/int1_cell.sp
vph1 ph1s 0 pulse(0 {vdd} {{t0-50p}} 100p 100p 6.55n {{tclk}})
rph1 ph1s ph1 50
vph1d ph1ds 0 pulse(0 {vdd} {{t0+0.7n}} 100p 100p 5.95n {{tclk}})
rph1d ph1ds ph1d 50
vph2e ph2es 0 pulse(0 {vdd} {{t0+7.05n}} 100p 100p 6.45n {{tclk}})
rph2e ph2es ph2e 50
vph2 ph2s 0 pulse(0 {vdd} {{t0+7.15n}} 100p 100p 6.6n {{tclk}})
rph2 ph2s ph2 50
vrst rsts 0 pwl(0 0 4n {vdd} {{t0+8n}} {vdd} {{t0+8.1n}} 0)
rrst rsts rst 50

{newline.join(sources)}

xdut vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst
+ {" ".join(f"sel{unit}" for unit in range(UNITS))} {controls} vdd 0 int1_sc

.control
set num_threads=1
set numdgt=12
save v(qdiff) v(vrefp) v(vrefn)
tran 10p {stop:.5e} 0 200p
let vref_cell = v(vrefp) - v(vrefn)
meas tran vref_at_cell find vref_cell at={stop - 0.1e-9:.5e}
{newline.join(reads)}
.endc
.end
"""
    expected = ["vref_at_cell"] + [f"charge{cycle}" for cycle in range(1, cycles)]
    values = simulate(Path(folder).resolve(), name, deck, expected)
    return [values[f"charge{cycle}"] for cycle in range(1, cycles)], values


def trim_bits(code):
    """Levels of trim0 to trim4 for a signed code: the magnitude in binary and the sign on trim4."""
    if not isinstance(code, int) or abs(code) > TRIM_HIGH:
        raise ValueError(f"no trim code {code!r}")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(TRIM_BITS - 1)] + [int(code < 0)]


def trim_figures(zero, high, low, end):
    """Step and range of the trim from the net wrap error at the zero code and the two end codes.

    The step is the mean over the whole span. The range is the smaller of the two moves from
    zero, so a trim that moves one way only, or the wrong way, reads zero or negative.
    """
    values = (zero, high, low)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise ValueError("the trim figures need three finite net wrap errors")
    if end <= 0:
        raise ValueError("the end code must be positive")
    return {
        "trim_step_units": (high - low) / (2 * end),
        "trim_range_units": min(high - zero, zero - low),
        "trim_high_units": high - zero,
        "trim_low_units": low - zero,
    }


def selector_steps(levels):
    """A PWL that moves 0.4 ns after phase 1 rises, as the selector's registered outputs do."""
    return level_steps(levels, 0.4e-9, f"0 {levels[0]:g}")


def level_steps(levels, delay, first):
    """A PWL from its first points, stepping in 80 ps at delay after phase 1 rises in each cycle whose level changes."""
    points = [first]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = WRAP_START + cycle * PERIOD + delay
            points.append(f"{edge - 40e-12:.5e} {levels[cycle - 1]:g} {edge + 40e-12:.5e} {levels[cycle]:g}")
    return "pwl(" + " ".join(points) + ")"


def net_wrap_error(up_units, down_units, cw_over_array):
    """Net wrap error in units, positive when Cw acts larger than the sixteen units it restores.

    A carry up with a positive error and a carry down with a negative one both move more charge
    than Cw, so their half difference adds to Cw's own excess over the array.
    """
    values = (up_units, down_units, cw_over_array)
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise ValueError("the net wrap error needs three finite numbers")
    if cw_over_array <= 0:
        raise ValueError("Cw over the array must be positive")
    return (up_units - down_units) / 2 + UNITS * (cw_over_array - 1)


def carry_errors(charges, vref, caps, array_f=None):
    """Carry errors of WRAP_SEQUENCE in the model's units, and the net wrap error against the transient array.

    charges are the cycles after reset. A selected unit's charge counts as positive, so an up
    carry ideally brings the charge of all sixteen units and a down carry minus that. The array's
    step is the half difference of the two twins, unless array_f gives it in farads.

    The net wrap error is sixteen times the carries' charge over that step, less sixteen, and
    needs no small-signal value. The carry errors scale each carry's charge from the transient
    array to the small-signal one and take Cw's small-signal charge from it, in mean small-signal
    units, so that the model's Cw and carry errors stand to its array as the drawn wrap group
    stands to the drawn array in this transient.
    """
    idle, one, _, sixteen_to_none, none_to_sixteen, up, down = charges
    units = np.asarray(caps["cu_f"])
    sign = np.sign(one - idle)
    if array_f is None:
        array_f = sign * (none_to_sixteen - sixteen_to_none) / (2 * vref)
    if not np.isfinite(array_f) or array_f <= 0:
        raise BlockError("carry errors: the sixteen units' step gave no charge")
    brought_up = sign * (up - sixteen_to_none) / vref
    brought_down = sign * (down - none_to_sixteen) / vref
    scale = units.sum() / array_f

    return {
        "wrap_error_up_units": float((brought_up * scale - caps["cw_f"]) / units.mean()),
        "wrap_error_down_units": float((brought_down * scale + caps["cw_f"]) / units.mean()),
        "net_wrap_error_transient_units": float(UNITS * ((brought_up - brought_down) / (2 * array_f) - 1)),
        "array_transient_f": float(array_f),
        "array_over_ac": float(array_f / units.sum()),
        "unit_step_ratio": float(sign * (one - idle) / (units[0] * vref)),
        "idle_units": float(sign * idle / (units.mean() * vref)),
    }


HELD_BEFORE = 0.5e-9
END_OF_PHASE = 0.1e-9


def carry_errors_from_run(data, caps, vdd, start, ota_in_cap, prefix="xdsm."):
    """Carry errors, in mean units, from the carry cycles of a closed-loop transient.

    The charge on the first summing nodes (Cf1, the array, the parasitic) is read late in each
    phase 2, where OTA1 holds it, and its change over a cycle is compared with what Cs and Cw
    bring from their measured plate voltages. A carry cycle's error is its excess over the mean
    of the cycles without a carry, since both share the input's and the switches' constant
    charge. Unlike the twin cycles of wrap_error, this excess also holds the difference between
    the array's own step errors in the two kinds of cycle. Returns None for a direction with no
    carry in the run.
    """
    time = data["time"]

    def at(name, instants):
        return np.interp(instants, time, data[name])

    rising = crossings(time, data[f"v({prefix}ph1)"], vdd / 2)
    falling = crossings(time, data[f"v({prefix}ph1)"], vdd / 2, rising=False)
    rising = rising[rising > start]
    if rising.size < 8:
        raise BlockError("carry errors: fewer than eight phase 1 edges after the start")
    falls = np.array([falling[np.searchsorted(falling, edge)] for edge in rising[:-1]])
    before, after = rising[:-1] - HELD_BEFORE, rising[1:] - HELD_BEFORE
    middle, previous_middle = rising[:-1] + (falls - rising[:-1]) / 2, rising[:-1] - 0.5 * PERIOD
    end = falls - END_OF_PHASE

    sides = caps["sides"]
    units = np.asarray(sides["cu"])
    feedback, parasitic = sides["cf1"], sides["cp1"] + LEVEL_WIRE + ota_in_cap

    def cluster(instant, selected_at):
        vrefp, vrefn = at("v(vrefp)", instant), at("v(vrefn)", instant)
        selected = np.array([at(f"v(sel{unit})", selected_at) > vdd / 2 for unit in range(UNITS)])
        charge = []
        for index, (side, x1) in enumerate((("p", "x1p"), ("n", "x1n"))):
            node = at(f"v({prefix}xint1.sum{side})", instant)
            high = selected if side == "p" else ~selected
            plates = np.where(high, vrefp, vrefn)
            charge.append(feedback[index] * (node - at(f"v({prefix}{x1})", instant))
                          + np.sum(units[:, index, None] * (node - plates), axis=0) + parasitic[index] * node)
        return (charge[0] - charge[1]) / 2

    def difference(name_p, name_n, instant):
        return (at(name_p, instant) - at(name_n, instant)) / 2

    moved = cluster(after, middle) - cluster(before, previous_middle)
    node_end = difference(f"v({prefix}xint1.sump)", f"v({prefix}xint1.sumn)", end)
    sampled = difference("v(vinp)", "v(vinn)", rising[:-1] - 0.6e-9)
    wrap_before = difference(f"v({prefix}xint1.xsc.cwbp)", f"v({prefix}xint1.xsc.cwbn)", before)
    wrap_after = difference(f"v({prefix}xint1.xsc.cwbp)", f"v({prefix}xint1.xsc.cwbn)", end)
    from_cs = caps["cs_f"] * (-sampled - node_end)
    from_cw = caps["cw_f"] * (-wrap_before - node_end + wrap_after)
    residual = moved - from_cs - from_cw

    carry = at("v(wcar)", middle) > vdd / 2
    up = carry & (at("v(wlev)", before) > vdd / 2)
    down = carry & ~up
    if np.count_nonzero(~carry) < 4:
        raise BlockError("carry errors: too few cycles without a carry")
    vref = np.mean(at("v(vrefp)", middle) - at("v(vrefn)", middle))
    unit = units.mean() * vref
    reference = residual[~carry].mean()
    result = {"cycles": int(residual.size), "up_cycles": int(up.sum()), "down_cycles": int(down.sum()),
              "residual_spread_units": float(residual[~carry].std() / unit)}
    for name, chosen in (("up", up), ("down", down)):
        if chosen.any():
            direction = np.sign(np.mean(from_cw[chosen]))
            result[f"wrap_error_{name}_units"] = float(direction * (residual[chosen].mean() - reference) / unit)
        else:
            result[f"wrap_error_{name}_units"] = None
    return result
