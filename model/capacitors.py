from pathlib import Path

import numpy as np

from model.spice import LEVEL_WIRE, UNITS, VCM, VCMI, VREFN, VREFP, BlockError, exposed, simulate

FREQUENCY = 1e6


def transcapacitances(folder, name, header, text, instance, supplies, holds, excited):
    """Charge per volt that each held net takes from each excited net, at 1 MHz.

    supplies and holds map nets to DC levels. Each excited net is a held source whose AC
    magnitude is set to one in turn; the others stay at zero. Returns one dict per excited net,
    with the net's own total capacitance under 'total'.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)
    sources = [f"vs{net} {net} 0 {level}" for net, level in supplies.items()]
    sources += [f"vh{net} {net} 0 {level} ac 0" for net, level in holds.items()]
    reads = []
    for index, net in enumerate(excited):
        reads += [f"alter @vh{other}[acmag] = {int(other == net)}" for other in excited]
        reads.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        reads.append(f"let total_{index} = -imag(i(vh{net})) / (2 * pi * real(frequency))")
        reads.append(f"print total_{index}")
        for other in holds:
            if other != net:
                reads.append(f"let c_{index}_{other} = imag(i(vh{other})) / (2 * pi * real(frequency))")
                reads.append(f"print c_{index}_{other}")
    expected = [f"total_{index}" for index in range(len(excited))]
    expected += [f"c_{index}_{other}" for index in range(len(excited)) for other in holds if other != excited[index]]
    newline = "\n"
    deck = f"""{name}, small-signal charge at {FREQUENCY:g} Hz
.include {Path(header).resolve()}
.include {folder / (name + '.spice')}

{newline.join(sources)}
{instance}

.control
set num_threads=1
set numdgt=12
{newline.join(reads)}
.endc
.end
"""
    values = simulate(folder, name, deck, expected)
    result = []
    for index, net in enumerate(excited):
        found = {other: values[f"c_{index}_{other}"] for other in holds if other != net}
        found["total"] = values[f"total_{index}"]
        result.append(found)
    return result, values["cpu_s"]


def capacitors(header, netlist, folder, vdd):
    """Cs, Cf1, Cw, the 16 units and the summing-node parasitic of int1_sc, as the netlist gives them.

    The cell is held in phase 1 with every selection low and the wrap latch following wlev, and
    every plate that the loop moves is held by its own source. Each value is the mean of the
    two sides; the sides are returned under 'sides'.
    """
    plates = [f"ab{side}{unit}" for side in "pn" for unit in range(UNITS)] + ["cwbp", "cwbn", "csbp", "csbn"]
    text = exposed(netlist, "int1_sc", plates)
    supplies = {"vdd": vdd, "vrefp": VREFP, "vrefn": VREFN, "vcm": VCM, "vcmi": VCMI, "vin": VCM,
                "ph1": vdd, "ph1d": vdd, "ph2": 0, "ph2e": 0, "rst": 0, "sel": 0, "wlev": 0, "wcar": vdd}
    holds = {"sump": VCMI, "sumn": VCMI, "outp": VCM, "outn": VCM}
    holds.update({f"abp{unit}": VREFN for unit in range(UNITS)})
    holds.update({f"abn{unit}": VREFP for unit in range(UNITS)})
    holds.update({"cwbp": VREFP, "cwbn": VREFN, "csbp": VCM, "csbn": VCM})
    instance = ("xdut vin vin sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst "
                + " ".join("sel" for _ in range(UNITS)) + " wlev wcar 0 0 0 0 0 vdd 0 " + " ".join(plates) + " int1_sc")
    (positive, negative), cpu = transcapacitances(folder, "int1_capacitors", header, text, instance, supplies,
                                                  holds, ["sump", "sumn"])
    units = np.array([[positive[f"abp{unit}"], negative[f"abn{unit}"]] for unit in range(UNITS)])
    cs = np.array([positive["csbp"], negative["csbn"]])
    cw = np.array([positive["cwbp"], negative["cwbn"]])
    cf = np.array([positive["outp"], negative["outn"]])
    total = np.array([positive["total"], negative["total"]])
    parasitic = total - cs - cw - cf - units.sum(axis=0)
    if np.any(units <= 0) or np.any(cs <= 0) or np.any(cw <= 0) or np.any(cf <= 0) or np.any(parasitic < 0):
        raise BlockError("int1 capacitors: a value came out zero or negative")
    return {
        "cs_f": float(cs.mean()), "cf1_f": float(cf.mean()), "cw_f": float(cw.mean()),
        "cu_f": [float(value) for value in units.mean(axis=1)], "cp1_f": float(parasitic.mean()),
        "sides": {"cs": cs, "cf1": cf, "cw": cw, "cu": units, "cp1": parasitic},
        "cpu_s": cpu,
    }


def int2_capacitors(header, netlist, folder, vdd):
    """Cs2, Cf2 and the x1 and u feed-forward capacitors of int2_sc, held in phase 1."""
    text = exposed(netlist, "int2_sc", ["cs2bp", "cs2bn"])
    supplies = {"vdd": vdd, "vcm": VCM, "vcmi": VCMI, "ph1": vdd, "ph2": 0, "ph2e": 0, "rst": 0}
    holds = {"sump": VCMI, "sumn": VCMI, "x1p": VCM, "x1n": VCM, "up": VCM, "un": VCM, "outp": VCM, "outn": VCM,
             "cs2bp": VCM, "cs2bn": VCM}
    instance = "xdut x1p x1n up un sump sumn outp outn vcm vcmi ph1 ph2 ph2e rst vdd 0 cs2bp cs2bn int2_sc"
    (positive, negative), cpu = transcapacitances(folder, "int2_capacitors", header, text, instance, supplies,
                                                  holds, ["sump", "sumn"])
    # the feed-forward capacitors are cross-coupled: x1n and un reach the positive summing node
    values = {
        "cs2_f": (positive["cs2bp"] + negative["cs2bn"]) / 2,
        "cf2_f": (positive["outp"] + negative["outn"]) / 2,
        "cx_f": (positive["x1n"] + negative["x1p"]) / 2,
        "cuf_f": (positive["un"] + negative["up"]) / 2,
    }
    if min(values.values()) <= 0:
        raise BlockError("int2 capacitors: a value came out zero or negative")
    values["cpu_s"] = cpu
    return values


def summing_parasitic(caps, ota_in_cap):
    """int1_sc's own summing-node parasitic, the wire that levels/int1.spice adds, and OTA1's input."""
    return caps["cp1_f"] + LEVEL_WIRE + ota_in_cap

