import numpy as np

from model.spice import UNITS, VCM, BlockError
from model.wrap import cycle_charges, level_steps, selector_steps

INPUT_V = 0.3
STEP_UNITS = 16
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
    switches are open, and with every selection held except for one step of all sixteen units up
    and back. The small-signal capacitors in caps give the ratio that the charges are compared with.
    """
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
    # wrap level low and no carry, trim at its zero code
    charges, values = cycle_charges(folder, "input_charge", "int1_sc charge against input and code", header, netlist,
                                    vdd, cycles, inputs, selects, "0 0 0 0 0 0 0")
    return charge_figures(charges, values["vref_at_cell"], caps) | {"cpu_s": values["cpu_s"]}


def input_steps(levels):
    """A PWL that rises with the supplies and moves 2 ns into phase 1, while the bootstrapped input switches are open.

    The ramp keeps the operating point at zero, which ngspice found at ss_cold only so.
    """
    return level_steps(levels, 2e-9, f"0 0 4e-09 {levels[0]:g}")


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
