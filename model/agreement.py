import tomllib
from pathlib import Path

import numpy as np

from model import run as model
from model.parameters import parameters
from model.quantizer import SWAP_STEP
from model.spice import UNITS, BlockError
from model.wrap import carry_errors_from_run

# what the modulator deck must save for carry_errors_from_run, besides its codes
AGREEMENT_PROBES = (["v(xdsm.ph1)", "v(xdsm.x1p)", "v(xdsm.x1n)", "v(xdsm.xint1.sump)", "v(xdsm.xint1.sumn)",
                     "v(xdsm.xint1.xsc.cwbp)", "v(xdsm.xint1.xsc.cwbn)", "v(wlev)", "v(wcar)", "v(vrefp)",
                     "v(vrefn)", "v(vinp)", "v(vinn)"] + [f"v(sel{unit})" for unit in range(UNITS)])


def agreement(folder, header, netlist, vdd, corner, dc_fs, codes, data, start, estimates=None, seed=1):
    """The model's mean code on the modulator run's input and length, from reset.

    Runs the block runs at this corner, takes the carry errors from the run's own carry cycles
    (data must hold AGREEMENT_PROBES; start is the first instant to read them), and takes a
    direction that the run never carried in, and the quantizer's swap-cycle and step-cycle thresholds,
    from the corner's entry of model/estimates.toml.
    """
    folder = Path(folder).resolve()
    codes = np.asarray(codes)
    if estimates is None:
        estimates = tomllib.loads((Path(__file__).resolve().parent / "estimates.toml").read_text())
    entry = estimates.get(corner, {})
    found = {}

    def carries(caps, ota_in_cap):
        result = carry_errors_from_run(data, caps, vdd, start, ota_in_cap)
        result["estimated"] = []
        for name in ("up", "down"):
            key = f"wrap_error_{name}_units"
            if result[key] is None:
                if key not in entry:
                    raise BlockError(f"the run has no {name} carry and {corner} has no estimate for it")
                result[key] = entry[key]
                result["estimated"].append(key)
        found.update(result)
        return result

    params, support, details = parameters(header, netlist, folder, vdd, corner, wrap=carries)
    missing = [name for name in SWAP_STEP if name not in entry]
    if missing:
        raise BlockError(f"{corner} has no estimate for {', '.join(missing)}")
    params.update({name: entry[name] for name in SWAP_STEP})
    params["estimated"] = params["estimated"] + SWAP_STEP
    params_path = folder / "agreement.params"
    model.write_params(params_path, params)
    model_codes = model.run(params_path, folder / "agreement", codes.size, dc_fs=dc_fs, dem="ns", chop=True,
                            seed=seed)
    return {"mean_code": float(np.mean(model_codes)), "codes": model_codes, "wrap": found,
            "idle_charge_units": params["idle_charge_units"], "params": params_path,
            "cpu_s": sum(part.get("cpu_s", 0.0) for part in details.values() if isinstance(part, dict))}
