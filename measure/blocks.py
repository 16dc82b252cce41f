import os
import re
import subprocess
from math import pi
from pathlib import Path

import numpy as np

from measure import ac
from measure.transient import crossings

VREFP, VREFN, VCM, VCMI = 0.85, 0.25, 0.55, 0.30
UNITS = 16
OSR = 16
FREQUENCY = 1e6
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
                + " ".join("sel" for _ in range(UNITS)) + " wlev wcar vdd 0 " + " ".join(plates) + " int1_sc")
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


# amplifiers

OTA_LOADS = {1: {"cf": 320e-15, "csum": 1920e-15, "cout": 330e-15},
             2: {"cf": 400e-15, "csum": 500e-15, "cout": 1.4e-12}}
TRANSFER_SPAN = 10e-3
TRANSFER_POINTS = 21
SLEW_SPAN = 0.3

OTA_START = """.nodeset v(x{stage}p)=0.55 v(x{stage}n)=0.55
.nodeset v(xdut{stage}.foldp)=0.26 v(xdut{stage}.foldn)=0.26 v(xdut{stage}.boostp)=0.72 v(xdut{stage}.boostn)=0.72
"""


def ota(header, netlist, folder, vdd):
    """Both OTAs with the CMFB closed, biased by the bias cell and loaded as in their integrators.

    Each loop is broken at the OTA's inputs as in benches/ota1.sp. One more copy drives held
    outputs (transconductance, input capacitance and the largest output current) and one
    copy with open outputs gives the DC transfer. gm and islew are both read as the
    differential output current (outp minus outn), so tau = cload / (beta gm) and the
    differential output slews at islew / cload.
    """
    folder = Path(folder).resolve()
    loops = []
    for stage, load in OTA_LOADS.items():
        loops.append(f"""* loop of OTA{stage}
xdut{stage} i{stage}p i{stage}n x{stage}p x{stage}n x{stage}p x{stage}n vcm vbp vbcp vdd 0 ota
vinj{stage}p i{stage}p s{stage}p dc 0 ac 0.5
vinj{stage}n i{stage}n s{stage}n dc 0 ac -0.5
rs{stage}p s{stage}p vcmi 1g
rs{stage}n s{stage}n vcmi 1g
cf{stage}p x{stage}p s{stage}n {load['cf']}
cf{stage}n x{stage}n s{stage}p {load['cf']}
cs{stage}p s{stage}p 0 {load['csum']}
cs{stage}n s{stage}n 0 {load['csum']}
cl{stage}p x{stage}p 0 {load['cout']}
cl{stage}n x{stage}n 0 {load['cout']}
""" + OTA_START.format(stage=stage))
    newline = "\n"
    deck = f"""OTA gain, transfer, transconductance and load
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vsup vdd 0 {vdd}
ib vdd ibias 20u
vcm vcm 0 {VCM}
vcmi vcmi 0 {VCMI}
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias
cpre vbpre 0 0.2p

{newline.join(loops)}
* transconductance into held outputs
vdiff d 0 0
egp gp vcmi d 0 0.5
egn gn vcmi d 0 -0.5
vgp ginp gp dc 0 ac 0.5
vgn ginn gn dc 0 ac -0.5
xgm ginp ginn goutp goutn vcm vcm vcm vbp vbcp vdd 0 ota
vhp goutp vcm 0
vhn goutn vcm 0
.nodeset v(xgm.foldp)=0.26 v(xgm.foldn)=0.26 v(xgm.boostp)=0.72 v(xgm.boostn)=0.72

.control
set num_threads=1
set numdgt=10
ac dec 40 1k 20g
let a1 = (v(x1p) - v(x1n)) / (v(i1p) - v(i1n))
let a2 = (v(x2p) - v(x2n)) / (v(i2p) - v(i2n))
let b1 = mag(-(v(s1p) - v(s1n)) / (v(i1p) - v(i1n)) / a1)
let b2 = mag(-(v(s2p) - v(s2n)) / (v(i2p) - v(i2n)) / a2)
meas ac beta1 find b1 at=1e6
meas ac beta2 find b2 at=1e6
let gmv = i(vhn) - i(vhp)
let gm = mag(gmv[0])
let cin = mag(imag(i(vgp)[40]) / (2 * pi * real(frequency[40]))) / 0.5
print gm cin
let loop1_re = real(b1 * a1)
let loop1_im = imag(b1 * a1)
let loop2_re = real(b2 * a2)
let loop2_im = imag(b2 * a2)
wrdata ota_loops.dat loop1_re loop1_im loop2_re loop2_im
alter vdiff dc = {SLEW_SPAN}
op
let out_cm1 = (v(x1p) + v(x1n)) / 2
let out_cm2 = (v(x2p) + v(x2n)) / 2
let islew_high = abs(i(vhn) - i(vhp))
print out_cm1 out_cm2 islew_high
alter vdiff dc = -{SLEW_SPAN}
op
let islew_low = abs(i(vhn) - i(vhp))
print islew_low
.endc
.end
"""
    values = simulate(folder, "ota", deck, ["out_cm1", "out_cm2", "beta1", "beta2", "gm", "cin", "islew_high",
                                            "islew_low"])
    transfer = ota_transfer(header, netlist, folder, vdd)
    loops = np.loadtxt(folder / "ota_loops.dat", ndmin=2)
    frequency = loops[:, 0]
    gm = values["gm"]
    islew = (values["islew_high"] + values["islew_low"]) / 2
    result = {"cpu_s": values["cpu_s"] + transfer["cpu_s"], "ota_in_cap_f": values["cin"]}
    inputs, outputs = transfer["in_v"], transfer["out_v"]
    for stage in (1, 2):
        loop = loops[:, 4 * stage - 3] + 1j * loops[:, 4 * stage - 1]
        beta = values[f"beta{stage}"]
        crossing = unity_frequency(frequency, loop)
        result.update({
            f"ota{stage}_gain": float(abs(loop[0]) / beta),
            f"ota{stage}_gm_s": gm,
            f"ota{stage}_islew_a": islew,
            f"ota{stage}_cload_f": beta * gm / (2 * pi * crossing),
            f"ota{stage}_beta": beta,
            f"ota{stage}_tau_s": 1 / (2 * pi * crossing),
            f"ota{stage}_in_v": inputs,
            f"ota{stage}_out_v": outputs,
            f"ota{stage}_out_cm_v": values[f"out_cm{stage}"],
        })
    return result


def ota_transfer(header, netlist, folder, vdd):
    """DC transfer of one OTA with open outputs and the CMFB closed, alone with its bias.

    Kept out of the loop deck: a sweep into saturation there made every point of the other
    copies fall back to gmin and source stepping.
    """
    folder = Path(folder).resolve()
    deck = f"""OTA DC transfer
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}

vsup vdd 0 {vdd}
ib vdd ibias 20u
vcm vcm 0 {VCM}
vcmi vcmi 0 {VCMI}
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias
vdiff d 0 0
etp tinp vcmi d 0 0.5
etn tinn vcmi d 0 -0.5
xtr tinp tinn toutp toutn toutp toutn vcm vbp vbcp vdd 0 ota
.nodeset v(toutp)=0.55 v(toutn)=0.55
.nodeset v(xtr.foldp)=0.26 v(xtr.foldn)=0.26 v(xtr.boostp)=0.72 v(xtr.boostn)=0.72

.control
set num_threads=1
dc vdiff 0 {TRANSFER_SPAN} {TRANSFER_SPAN / 200}
let top = v(toutp) - v(toutn)
wrdata ota_transfer_up.dat top
dc vdiff 0 -{TRANSFER_SPAN} -{TRANSFER_SPAN / 200}
let bottom = v(toutp) - v(toutn)
wrdata ota_transfer_down.dat bottom
let points = length(bottom)
print points
.endc
.end
"""
    values = simulate(folder, "ota_transfer", deck, ["points"])
    up = np.loadtxt(folder / "ota_transfer_up.dat", ndmin=2)
    down = np.loadtxt(folder / "ota_transfer_down.dat", ndmin=2)[::-1]
    sweep = np.vstack([down[:-1], up])
    inputs, outputs = transfer_points(sweep[:, 0], sweep[:, 1])
    return {"in_v": inputs, "out_v": outputs, "cpu_s": values["cpu_s"]}


def unity_frequency(frequency, response):
    try:
        return ac.unity_frequency(frequency, response)
    except ValueError as error:
        raise BlockError(f"loop gain: {error}") from None


def transfer_points(inputs, outputs, count=TRANSFER_POINTS):
    """About count points of a monotonic DC transfer, evenly spaced in output, ends included."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if inputs.size < count or np.any(np.diff(inputs) <= 0):
        raise BlockError("the DC transfer needs a rising input sweep")
    if np.any(np.diff(outputs) <= 0):
        raise BlockError("the OTA's DC transfer is not monotonic")
    levels = np.linspace(outputs[0], outputs[-1], count)
    chosen = np.interp(levels, outputs, inputs)
    return [float(value) for value in chosen], [float(value) for value in levels]


# noise

SWITCHED_NOISE_FACTOR = 6
NOISE_SWEEP = "dec 10 1k 1t"
BOLTZMANN = 1.380649e-23


def noise(header, netlist, folder, vdd, caps, int2):
    """White noise per sample at the differential input and at the quantizer, an estimate from .noise.

    ngspice's devices are silent in a transient, so the model takes this noise as a white
    source. Each switched capacitor (Cs, Cw) counts 6 kT/C at the differential input, where kT/C
    is the integrated .noise of a kit NMOS whose gate-source voltage is held at vdd, as the
    bootstrapped switch holds it. OTA1 and the array drivers count through the summing nodes'
    noise in phase 1, which the opening top-plate switches of Cs and Cw store as charge.
    OTA2 and one comparator's preamp give the noise at the quantizer.
    """
    folder = Path(folder).resolve()
    array = sum(caps["cu_f"])
    sum1 = caps["cs_f"] + caps["cw_f"] + caps["cp1_f"] + LEVEL_WIRE
    sum2 = int2["cs2_f"] + int2["cx_f"] + int2["cuf_f"] + INT2_WIRE
    common = f""".include {Path(header).resolve()}
.include {folder / 'noise_cells.spice'}
.option sparse
vsup vdd 0 {vdd}
ib vdd ibias 20u
vcm vcm 0 {VCM}
vcmi vcmi 0 {VCMI}
vrefp vrefp 0 {VREFP}
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias
cpre vbpre 0 0.2p
vnref nref 0 0 ac 1
rnref nref 0 1k noisy=0
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_cells.spice").write_text(exposed(netlist, "comparator", ["outp", "outn"]))
    decks = {
        "noise_switches": f"""sampling switches on Cs and Cw, kT/C
{common}
vin in 0 {VCM}
vgs gate cstop {vdd}
xms in gate cstop 0 sg13_lv_nmos w=24u l=0.13u ng=4
ccs cstop 0 {caps['cs_f']}
rcs cstop 0 1g noisy=0
vgw gatew cwtop {vdd}
xmw vcmi gatew cwtop 0 sg13_lv_nmos w=4u l=0.13u
ccw cwtop 0 {caps['cw_f']}
rcw cwtop 0 1g noisy=0

.control
set num_threads=1
noise v(cstop) vnref {NOISE_SWEEP}
let cs_noise_v2 = onoise_total ^ 2
print cs_noise_v2
noise v(cwtop) vnref {NOISE_SWEEP}
let cw_noise_v2 = onoise_total ^ 2
print cw_noise_v2
.endc
.end
""",
        "noise_ota1": f"""first OTA with its phase-1 network and the array drivers
{common}
xota sumn sump x1p x1n x1p x1n vcm vbp vbcp vdd 0 ota
cfp sump x1p {caps['cf1_f']}
cfn sumn x1n {caps['cf1_f']}
csp sump 0 {sum1}
csn sumn 0 {sum1}
cap sump platep {array}
can sumn platen {array}
xdp platep 0 vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
xdn platen 0 vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=16
clp x1p 0 330f
cln x1n 0 330f
rbp sump vcmi 1g noisy=0
rbn sumn vcmi 1g noisy=0
.nodeset v(x1p)=0.55 v(x1n)=0.55
.nodeset v(xota.foldp)=0.26 v(xota.foldn)=0.26 v(xota.boostp)=0.72 v(xota.boostn)=0.72

.control
set num_threads=1
noise v(sump, sumn) vnref {NOISE_SWEEP}
let sum_noise_v2 = onoise_total ^ 2
print sum_noise_v2
.endc
.end
""",
        "noise_quantizer": f"""second OTA with its phase-1 network, and one comparator's preamp
{common}
xota ssn ssp yp yn yp yn vcm vbp vbcp vdd 0 ota
cfp ssp yp {int2['cf2_f']}
cfn ssn yn {int2['cf2_f']}
csp ssp 0 {sum2}
csn ssn 0 {sum2}
clp yp 0 1.4p
cln yn 0 1.4p
rbp ssp vcmi 1g noisy=0
rbn ssn vcmi 1g noisy=0
.nodeset v(yp)=0.55 v(yn)=0.55
.nodeset v(xota.foldp)=0.26 v(xota.foldn)=0.26 v(xota.boostp)=0.72 v(xota.boostn)=0.72

* preamp held in reset, inputs balanced on the centre tap pair
vip ip 0 {VCM + 0.009375} ac 0.5
vin in 0 {VCM - 0.009375} ac -0.5
vrp rp 0 {VCM + 0.009375}
vrn rn 0 {VCM - 0.009375}
vlat lat 0 0
xcmp ip in rp rn lat vdd q vbpre vdd 0 pop pon comparator
cq q 0 5f

.control
set num_threads=1
noise v(yp, yn) vnref {NOISE_SWEEP}
let y_noise_v2 = onoise_total ^ 2
print y_noise_v2
noise v(pop, pon) vnref {NOISE_SWEEP}
let preamp_noise_v2 = onoise_total ^ 2
print preamp_noise_v2
ac lin 1 1meg 1meg
let preamp_gain = mag(v(pop) - v(pon))
print preamp_gain
.endc
.end
""",
    }
    values = {"cpu_s": 0.0}
    expected = {"noise_switches": ["cs_noise_v2", "cw_noise_v2"], "noise_ota1": ["sum_noise_v2"],
                "noise_quantizer": ["y_noise_v2", "preamp_noise_v2", "preamp_gain"]}
    for name, deck in decks.items():
        found = simulate(folder, name, deck, expected[name])
        values["cpu_s"] += found.pop("cpu_s")
        values.update(found)
    if min(values[key] for key in ("cs_noise_v2", "cw_noise_v2", "sum_noise_v2", "y_noise_v2",
                                   "preamp_noise_v2")) <= 0:
        raise BlockError("noise: a device gave no noise")

    storing = (caps["cs_f"] + caps["cw_f"]) / caps["cs_f"]
    parts = {
        "cs": SWITCHED_NOISE_FACTOR * values["cs_noise_v2"],
        "cw": SWITCHED_NOISE_FACTOR * values["cw_noise_v2"],
        "ota1": storing ** 2 * values["sum_noise_v2"],
    }
    comparator = values["preamp_noise_v2"] / values["preamp_gain"] ** 2
    quantizer = values["y_noise_v2"] + comparator
    temperature = header_temperature(header) + 273.15
    return {
        "noise_input_vrms": float(np.sqrt(sum(parts.values()))),
        "noise_quantizer_vrms": float(np.sqrt(quantizer)),
        "in_band_v2": {name: value / OSR for name, value in parts.items()},
        "kt_c_ratio": values["cs_noise_v2"] / (BOLTZMANN * temperature / caps["cs_f"]),
        "comparator_v2": comparator,
        "ota2_v2": values["y_noise_v2"],
        "cpu_s": values["cpu_s"],
    }


# carry cycles of the first integrator

PERIOD = 1 / 70.4e6
WRAP_START = 6e-9
# per cycle: selected units, wlev, wcar. After reset, idle and one unit, each carry cycle has a
# twin that makes the same array step without a carry, so the pair's difference is the wrap's
# own charge: fifteen, none, fifteen, carry up to none, carry down to fifteen.
WRAP_SEQUENCE = [(0, 0, 0), (0, 0, 0), (1, 0, 0), (15, 1, 0), (0, 0, 0), (15, 1, 0), (0, 0, 1), (15, 1, 1)]


def wrap_error(header, netlist, folder, vdd, caps):
    """Charge error of the two carry cycles against the measured Cw, in mean units.

    The summing nodes are held at vcmi and the charge into them is integrated on 1 pF, as in
    benches/int1_cell.sp, over a cut sequence of eight cycles with the phases of that testbench.
    A carry cycle less its twin without a carry is the wrap's own charge, so the array's own
    step error stays out of the error that the model adds on each carry.
    """
    folder = Path(folder).resolve()
    cycles = len(WRAP_SEQUENCE)
    selects = []
    for unit in range(UNITS):
        levels = [vdd * int(count > unit) for count, _, _ in WRAP_SEQUENCE]
        selects.append(f"vsel{unit} sel{unit} 0 {selector_steps(levels)}")
    wlev = selector_steps([vdd * level for _, level, _ in WRAP_SEQUENCE])
    wcar = selector_steps([vdd * carry for _, _, carry in WRAP_SEQUENCE])
    stop = WRAP_START + cycles * PERIOD - 3.4e-9
    reads = []
    for cycle in range(1, cycles):
        start = WRAP_START + cycle * PERIOD - 3.55e-9
        reads.append(f"meas tran qa{cycle} find v(qdiff) at={start:.5e}")
        reads.append(f"meas tran qb{cycle} find v(qdiff) at={start + PERIOD:.5e}")
        reads.append(f"let charge{cycle} = (qb{cycle} - qa{cycle}) * 1p")
        reads.append(f"print charge{cycle}")
    newline = "\n"
    deck = f"""int1_sc charge of the carry cycles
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

* summing nodes held, outputs and inputs at vcm
vholdp holdp 0 pwl(0 0 4n {VCMI})
rholdp holdp sump 20
vholdn holdn 0 pwl(0 0 4n {VCMI})
rholdn holdn sumn 20
vout out0 0 pwl(0 0 4n {VCM})
routp out0 outp 5
routn out0 outn 5
vin in0 0 pwl(0 0 4n {VCM})
rinp in0 vinp 50
rinn in0 vinn 50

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
vwlev wlev 0 {wlev}
vwcar wcar 0 {wcar}

xdut vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst
+ {" ".join(f"sel{unit}" for unit in range(UNITS))} wlev wcar vdd 0 int1_sc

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
    values = simulate(folder, "wrap_error", deck, expected)
    return carry_errors([values[f"charge{cycle}"] for cycle in range(1, cycles)], values["vref_at_cell"], caps) | {
        "cpu_s": values["cpu_s"]}


def selector_steps(levels):
    """A PWL that moves 0.4 ns after phase 1 rises, as the selector's registered outputs do."""
    points = [f"0 {levels[0]:g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = WRAP_START + cycle * PERIOD + 0.4e-9
            points.append(f"{edge - 40e-12:.5e} {levels[cycle - 1]:g} {edge + 40e-12:.5e} {levels[cycle]:g}")
    return "pwl(" + " ".join(points) + ")"


def carry_errors(charges, vref, caps):
    """Errors of the carry-up and carry-down cycles of WRAP_SEQUENCE, in mean units.

    charges are the cycles after reset. A selected unit's charge counts as positive, so an up
    carry ideally brings +Cw and a down carry -Cw.
    """
    idle, one, _, fifteen_to_none, none_to_fifteen, up, down = charges
    units = np.asarray(caps["cu_f"])
    sign = np.sign(one - idle)

    def brought(charge, twin):
        return sign * (charge - twin) / vref

    return {
        "wrap_error_up_units": float((brought(up, fifteen_to_none) - caps["cw_f"]) / units.mean()),
        "wrap_error_down_units": float((brought(down, none_to_fifteen) + caps["cw_f"]) / units.mean()),
        "unit_step_ratio": float(sign * (one - idle) / (units[0] * vref)),
        "idle_units": float(sign * idle / (units.mean() * vref)),
    }


# phases

def phases(header, netlist, folder, vdd):
    """Settling windows from the clock generator at the corner, loaded as in benches/clkgen.sp.

    OTA1 settles from ph1d until phase 1 ends, when Cs and Cw leave the summing node. y follows
    x1 through the feed-forward capacitor, so OTA2's window also starts at ph1d and ends when
    the comparators latch.
    """
    deck = f"""clock generator phases
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.option method=trap reltol=2e-3

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})
rclk clk_src clk 50
xdut clk ph1 ph1d ph2 ph2e lat clks vdd 0 clkgen
cph1 ph1 0 200f
cph1d ph1d 0 90f
cph2 ph2 0 120f
cph2e ph2e 0 80f
clat lat 0 180f
cclks clks 0 5f

.control
set num_threads=1
set numdgt=10
save v(ph1) v(ph1d) v(lat)
tran 5p 46n 0 20p
meas tran ph1_rise when v(ph1)={vdd / 2} rise=3
meas tran ph1d_rise when v(ph1d)={vdd / 2} rise=3
meas tran ph1_fall when v(ph1)={vdd / 2} fall=3
meas tran lat_rise when v(lat)={vdd / 2} rise=3
let settle1 = ph1_fall - ph1d_rise
let settle2 = lat_rise - ph1d_rise
let order = ph1d_rise - ph1_rise
print settle1 settle2 order
.endc
.end
"""
    values = simulate(folder, "phases", deck, ["settle1", "settle2", "order"])
    if not (0 < values["order"] < 2e-9 and 3e-9 < values["settle1"] < PERIOD / 2 and
            values["settle1"] < values["settle2"] < PERIOD / 2 + 2e-9):
        raise BlockError("phases: the measured edges are not those of one phase 1")
    return {"settle1_s": values["settle1"], "settle2_s": values["settle2"], "cpu_s": values["cpu_s"]}


# model parameters

def summing_parasitic(caps, ota_in_cap):
    """int1_sc's own summing-node parasitic, the wire that levels/int1.spice adds, and OTA1's input."""
    return caps["cp1_f"] + LEVEL_WIRE + ota_in_cap


def threshold_parameters(header, netlist, folder, vdd, common_mode):
    from measure import thresholds
    found = thresholds.measure(header, netlist, Path(folder) / "thresholds", vdd, common_mode)
    if len(found["static_v"]) != UNITS or len(found["offset_v"]) != UNITS:
        raise BlockError("thresholds: not sixteen thresholds")
    return {"threshold_static_v": [float(value) for value in found["static_v"]],
            "threshold_offset_v": [float(value) for value in found["offset_v"]]}, found


def parameters(header, netlist, folder, vdd, corner, wrap=None, quantizer=True):
    """Every model parameter from block runs at this corner, and the figures behind them.

    wrap, when given, is a function of the capacitors and OTA1's input capacitance that returns
    the carry errors in place of the carry transient. Without quantizer the thresholds are left
    out, for threshold_parameters to add.
    """
    folder = Path(folder)
    caps = capacitors(header, netlist, folder / "capacitors", vdd)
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
        "estimated": list(wrap.get("estimated", [])),
    }
    for stage in (1, 2):
        for name in ("gain", "in_v", "out_v", "gm_s", "islew_a", "cload_f"):
            params[f"ota{stage}_{name}"] = amplifiers[f"ota{stage}_{name}"]
    support = {"ota_in_cap_f": amplifiers["ota_in_cap_f"], "ota2_out_cm_v": amplifiers["ota2_out_cm_v"]}
    details = {"caps": caps, "int2": int2, "ota": amplifiers, "phases": clock, "wrap": wrap, "noise": found_noise}
    if quantizer:
        thresholds, details["thresholds"] = threshold_parameters(header, netlist, folder, vdd, support["ota2_out_cm_v"])
        params.update(thresholds)
    return params, support, details


# agreement with the transistor run

# what the modulator deck must save for carry_errors_from_run, besides its codes
AGREEMENT_PROBES = (["v(xdsm.ph1)", "v(xdsm.x1p)", "v(xdsm.x1n)", "v(xdsm.xint1.sump)", "v(xdsm.xint1.sumn)",
                     "v(xdsm.xint1.xsc.cwbp)", "v(xdsm.xint1.xsc.cwbn)", "v(wlev)", "v(wcar)", "v(vrefp)",
                     "v(vrefn)", "v(vinp)", "v(vinn)"] + [f"v(sel{unit})" for unit in range(UNITS)])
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


def agreement(folder, header, netlist, vdd, corner, dc_fs, codes, data, start, estimates=None, seed=1):
    """The model's mean code on the modulator run's input and length, from reset.

    Runs the block runs at this corner, takes the carry errors from the run's own carry cycles
    (data must hold AGREEMENT_PROBES; start is the first instant to read them), and takes a
    direction that the run never carried in from the corner's entry of model/estimates.toml.
    """
    from model import run as model

    folder = Path(folder).resolve()
    codes = np.asarray(codes)
    if estimates is None:
        import tomllib
        estimates = tomllib.loads((Path(__file__).resolve().parents[1] / "model" / "estimates.toml").read_text())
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
    params_path = folder / "agreement.params"
    model.write_params(params_path, params)
    model_codes = model.run(params_path, folder / "agreement", codes.size, dc_fs=dc_fs, dem="ns", chop=True,
                            seed=seed)
    return {"mean_code": float(np.mean(model_codes)), "codes": model_codes, "wrap": found,
            "params": params_path, "cpu_s": sum(part.get("cpu_s", 0.0) for part in details.values()
                                                if isinstance(part, dict))}
