import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import transient  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["levels/int1.spice", "levels/int2.spice", "levels/dsm.spice", "levels/selector_cosim.spice"]

PERIOD = 14.2e-9
START = 150e-9
RESET_CYCLES = 10
CYCLES = 200
INPUT_FS = 0.5
FULL_SCALE = 0.6
VREFP, VREFN, VCM, VCMI = 0.85, 0.25, 0.55, 0.30

SELECT = " ".join(f"sel{i}" for i in range(16))
THERMOMETER = " ".join(f"t{i}" for i in range(16))
CODE = [f"code{i}" for i in range(5)]
FIRST = START + (RESET_CYCLES + 1) * PERIOD
SUPPLIES = ["vsup", "vrefp", "vrefn", "vcm", "vcmi"]
PROBES = [*(f"v({bit})" for bit in CODE), "v(vdd)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(vcmi)",
          *(f"i({source})" for source in SUPPLIES), "v(xdsm.xint2.sump)", "v(xdsm.xint2.sumn)"]


def deck(header, netlist, vdd, stop):
    levels = "\n".join((ROOT / name).read_text().replace("$ROOT", str(ROOT)) for name in LEVELS)
    differential = INPUT_FS * FULL_SCALE / 2
    release = START + (RESET_CYCLES - 0.25) * PERIOD
    return f"""* modulator at {INPUT_FS:+} FS from a supply ramp and reset
.include "{header}"
.include "{netlist}"
{levels}

* the default relative tolerance halves the run; the wrap sequence's per-cycle charge moved by 1 % with it
.option reltol=1e-3

* supplies and references, ramped together
Vsup vdd_src 0 pwl(0 0 100n {vdd})
Rsup vdd_src vdd 0.1
Vrefp vrefp_src 0 pwl(0 0 100n {VREFP})
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 pwl(0 0 100n {VREFN})
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 pwl(0 0 100n {VCM})
Rcm vcm_src vcm 5
Vcmi vcmi_src 0 pwl(0 0 100n {VCMI})
Rcmi vcmi_src vcmi 5
Ibias vdd ibias 20u

* clock, reset and input through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} {START} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 100n {vdd} {release} {vdd} {release + 50e-12} 0)
Rrst rst_src rst 50
Vinp vinp_src 0 pwl(0 0 100n {VCM + differential})
Rinp vinp_src vinp 50
Vinn vinn_src 0 pwl(0 0 100n {VCM - differential})
Rinn vinn_src vinn 50

xdsm vinp vinn clk rst vrefp vrefn vcm vcmi ibias clks {THERMOMETER} {SELECT} wlev wcar vdd 0 dsm
xsel clks rst {THERMOMETER} {SELECT} wlev wcar {" ".join(CODE)} vdd 0 selector_cosim

.control
save {" ".join(PROBES)}
tran 50p {stop}
wrdata modulator.dat {" ".join(PROBES)}
.endc
.end
"""


def output_codes(data, vdd):
    """The code of each measured cycle, 0 to 16, sampled half a period after the clock edge."""
    bits = [data[f"v({bit})"] for bit in CODE]
    return transient.logic_word(data["time"], bits, vdd, FIRST + np.arange(CYCLES) * PERIOD + PERIOD / 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST + CYCLES * PERIOD + 2e-9
    (folder / "modulator.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, stop))

    run = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    cpu = sum(os.times()[2:4])
    if run.returncode != 0 or "Error" in run.stdout or not (folder / "modulator.dat").exists():
        sys.exit(f"ngspice failed; see {folder / 'ngspice.log'}")

    data = transient.read_wrdata(folder / "modulator.dat", PROBES)
    codes = output_codes(data, vdd)
    sources = [(data[f"v({node})"], data[f"i({source})"]) for node, source in
               (("vdd", "vsup"), ("vrefp", "vrefp"), ("vrefn", "vrefn"), ("vcm", "vcm"), ("vcmi", "vcmi"))]
    power = transient.delivered_power(data["time"], sources, FIRST, FIRST + CYCLES * PERIOD)
    common = (data["v(xdsm.xint2.sump)"] + data["v(xdsm.xint2.sumn)"]) / 2
    last = FIRST + (CYCLES - 1) * PERIOD

    print(f"mean_code = {np.mean(codes) - 8:.4f}")
    print(f"mean_error_fs = {transient.mean_error_fs(codes, INPUT_FS):.5f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"int2_sum_cm_v = {transient.average(data['time'], common, last, last + PERIOD):.4f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print("codes: " + " ".join(str(code - 8) for code in codes))


if __name__ == "__main__":
    main()
