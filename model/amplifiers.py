from math import pi
from pathlib import Path

import numpy as np

from measure import ac
from model.spice import VCM, VCMI, BlockError, simulate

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
