from pathlib import Path

from model.amplifiers import ota
from model.capacitors import capacitors, int2_capacitors, summing_parasitic
from model.charge import input_charge
from model.noise import noise
from model.phases import phases
from model.spice import VREFN, VREFP
from model.thresholds import threshold_parameters
from model.trim import trim_step
from model.wrap import wrap_error


def parameters(header, netlist, folder, vdd, corner, wrap=None, quantizer=True):
    """Every model parameter from block runs at this corner, and the figures behind them.

    wrap, when given, is a function of the capacitors and OTA1's input capacitance that returns
    the carry errors in place of the carry transient. Without quantizer the thresholds are left
    out, for threshold_parameters to add. The trim's step per code comes from the carry
    transient, or from the corner's entry of model/estimates.toml when wrap is given.
    """
    folder = Path(folder)
    caps = capacitors(header, netlist, folder / "capacitors", vdd)
    charge = input_charge(header, netlist, folder / "charge", vdd, caps)
    int2 = int2_capacitors(header, netlist, folder / "capacitors", vdd)
    amplifiers = ota(header, netlist, folder / "ota", vdd)
    clock = phases(header, netlist, folder / "phases", vdd)
    if wrap:
        wrap = wrap(caps, amplifiers["ota_in_cap_f"])
    else:
        wrap = wrap_error(header, netlist, folder / "wrap", vdd, caps)
    found_noise = noise(header, netlist, folder / "noise", vdd, caps, int2)
    params = {
        "corner": corner,
        "vref_v": VREFP - VREFN,
        "cs_f": caps["cs_f"], "cf1_f": caps["cf1_f"], "cw_f": caps["cw_f"], "cu_f": caps["cu_f"],
        "cp1_f": summing_parasitic(caps, amplifiers["ota_in_cap_f"]),
        "cs2_f": int2["cs2_f"], "cf2_f": int2["cf2_f"], "cx_f": int2["cx_f"], "cuf_f": int2["cuf_f"],
        "settle1_s": clock["settle1_s"], "settle2_s": clock["settle2_s"],
        "wrap_error_up_units": wrap["wrap_error_up_units"], "wrap_error_down_units": wrap["wrap_error_down_units"],
        "noise_input_vrms": found_noise["noise_input_vrms"],
        "noise_quantizer_vrms": found_noise["noise_quantizer_vrms"],
        "trim_step_units": wrap["trim_step_units"] if "trim_step_units" in wrap else trim_step(corner),
        "idle_charge_units": charge["idle_units"],
        "estimated": list(wrap.get("estimated", [])) + ([] if "trim_step_units" in wrap else ["trim_step_units"]),
    }
    for stage in (1, 2):
        for name in ("gain", "in_v", "out_v", "gm_s", "islew_a", "cload_f"):
            params[f"ota{stage}_{name}"] = amplifiers[f"ota{stage}_{name}"]
    support = {"ota_in_cap_f": amplifiers["ota_in_cap_f"], "ota2_out_cm_v": amplifiers["ota2_out_cm_v"]}
    details = {"caps": caps, "charge": charge, "int2": int2, "ota": amplifiers, "phases": clock, "wrap": wrap,
               "noise": found_noise}
    if quantizer:
        thresholds, details["thresholds"] = threshold_parameters(header, netlist, folder, vdd, support["ota2_out_cm_v"])
        params.update(thresholds)
    return params, support, details
