from pathlib import Path

import numpy as np

from model.spice import PERIOD, UNITS, VCM, VCMI, VREFN, VREFP, BlockError, simulate
from model.wrap import WRAP_START, selector_steps

INPUT_V = 0.3
STEP_UNITS = 8
# per cycle: selected units, and the differential input that phase 2 samples. The input of cycle c
# reaches the summing nodes in phase 1 of cycle c + 1, and each level is held for two cycles, so the
# second cycle of each pair shows the settled charge.
CHARGE_SEQUENCE = [(0, 0.0), (0, 0.0), (0, 0.0), (0, INPUT_V), (0, INPUT_V), (0, -INPUT_V), (0, -INPUT_V),
                   (0, 0.0), (STEP_UNITS, 0.0), (STEP_UNITS, 0.0), (0, 0.0), (0, 0.0)]
# charge cycles (after reset) of each kind in CHARGE_SEQUENCE
IDLE_CYCLES = (2, 3, 9, 11)
POSITIVE_CYCLES = (4, 5)
NEGATIVE_CYCLES = (6, 7)
UP_CYCLE, DOWN_CYCLE = 8, 10


def input_charge(header, netlist, folder, vdd, caps):
    """Charge that int1_sc gives each cycle at zero input, and its charge per volt of input and per unit.

    The summing nodes are held at vcmi and the charge out of them is integrated as in wrap_error,
    with a DC differential input through 50 ohm that moves in phase 1, while the bootstrapped
    switches are open, and with every selection held except for one step of eight units up and
    back. The small-signal capacitors in caps give the ratio that the charges are compared with.
    """
    folder = Path(folder).resolve()
    cycles = len(CHARGE_SEQUENCE)
    selects = []
    for unit in range(UNITS):
        levels = [vdd * int(count > unit) for count, _ in CHARGE_SEQUENCE]
        selects.append(f"vsel{unit} sel{unit} 0 {selector_steps(levels)}")
    inputs = []
    for side, sign in (("p", 1), ("n", -1)):
        levels = [VCM + sign * differential / 2 for _, differential in CHARGE_SEQUENCE]
        inputs.append(f"vin{side} in{side}0 0 {input_steps(levels)}")
        inputs.append(f"rin{side} in{side}0 vin{side} 50")
    stop = WRAP_START + cycles * PERIOD - 3.4e-9
    reads = []
    for cycle in range(1, cycles):
        start = WRAP_START + cycle * PERIOD - 3.55e-9
        reads.append(f"meas tran qa{cycle} find v(qdiff) at={start:.5e}")
        reads.append(f"meas tran qb{cycle} find v(qdiff) at={start + PERIOD:.5e}")
        reads.append(f"let charge{cycle} = (qb{cycle} - qa{cycle}) * 1p")
        reads.append(f"print charge{cycle}")
    newline = "\n"
    deck = f"""int1_sc charge against input and code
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

{newline.join(selects)}

* wrap level low and no carry, trim at its zero code
xdut vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst
+ {" ".join(f"sel{unit}" for unit in range(UNITS))} 0 0 0 0 0 0 0 vdd 0 int1_sc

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
    values = simulate(folder, "input_charge", deck, expected)
    charges = [values[f"charge{cycle}"] for cycle in range(1, cycles)]
    return charge_figures(charges, values["vref_at_cell"], caps) | {"cpu_s": values["cpu_s"]}


def input_steps(levels):
    """A PWL that rises with the supplies and moves 2 ns into phase 1, while the bootstrapped input switches are open.

    The ramp keeps the operating point at zero, which ngspice found at ss_cold only so.
    """
    points = [f"0 0 4e-09 {levels[0]:g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = WRAP_START + cycle * PERIOD + 2e-9
            points.append(f"{edge - 40e-12:.5e} {levels[cycle - 1]:g} {edge + 40e-12:.5e} {levels[cycle]:g}")
    return "pwl(" + " ".join(points) + ")"


def charge_figures(charges, vref, caps):
    """Idle charge, effective Cs and unit, and their ratio, from the cycles of CHARGE_SEQUENCE after reset.

    charges are differential charges, half of p less n, in coulombs. A selected unit's charge
    counts as positive, so the idle charge is negative when it acts like a positive input.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.size != len(CHARGE_SEQUENCE) - 1 or not np.all(np.isfinite(charges)):
        raise BlockError("input charge: the run did not give one finite charge a cycle")
    if not np.isfinite(vref) or vref <= 0:
        raise BlockError("input charge: no reference at the cell")
    index = np.arange(1, len(CHARGE_SEQUENCE))

    def mean(cycles):
        return charges[np.isin(index, cycles)].mean()

    step = mean([UP_CYCLE]) - mean([DOWN_CYCLE])
    if step == 0:
        raise BlockError("input charge: the unit step gave no charge")
    sign = np.sign(step)
    unit_f = sign * step / (2 * STEP_UNITS * vref)
    # an input of +v brings Cs v / 2 of differential-half charge, against a unit's Cu vref
    cs_f = -sign * (mean(POSITIVE_CYCLES) - mean(NEGATIVE_CYCLES)) / INPUT_V
    units = np.asarray(caps["cu_f"])
    ratio = cs_f / (UNITS * unit_f)
    return {
        "idle_units": float(sign * mean(IDLE_CYCLES) / (unit_f * vref)),
        "idle_spread_units": float(np.ptp(charges[np.isin(index, IDLE_CYCLES)]) / (unit_f * vref)),
        "cs_transient_f": float(cs_f),
        "cu_transient_f": float(unit_f),
        "cs_over_array_transient": float(ratio),
        "cs_over_array_ac": float(caps["cs_f"] / units.sum()),
        "unit_over_ac": float(unit_f / units.mean()),
    }
