from pathlib import Path

import numpy as np

from model.spice import INT2_WIRE, LEVEL_WIRE, VCM, VCMI, VREFP, BlockError, exposed, header_temperature, simulate

OSR = 16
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
