import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import transient  # noqa: E402
from model import agreement  # noqa: E402
from model.spice import BlockError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["levels/int1.spice", "levels/int2.spice", "levels/dsm.spice", "levels/selector_cosim.spice"]

PERIOD = 14.2e-9
START = 150e-9
RESET_CYCLES = 10
CYCLES = 200
INPUT_FS = 0.5
FULL_SCALE = 0.6
LSB_Y = 0.0375
VREFP, VREFN, VCM, VCMI = 0.85, 0.25, 0.55, 0.30

SELECT = " ".join(f"sel{i}" for i in range(16))
THERMOMETER = " ".join(f"t{i}" for i in range(16))
CODE = [f"code{i}" for i in range(5)]
FIRST = START + (RESET_CYCLES + 1) * PERIOD

# At tt the +0.5 FS run stopped with a timestep too small 64 ns into the reset, and the same deck ran with a
# 40 ps first step, so a run that stops so is repeated once with it
FIRST_STEPS = ["50p", "40p"]
SUPPLIES = ["vsup", "vrefp", "vrefn", "vcm", "vcmi"]
PROBES = [*(f"v({bit})" for bit in CODE), "v(vdd)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(vcmi)",
          *(f"i({source})" for source in SUPPLIES), "v(xdsm.xint2.sump)", "v(xdsm.xint2.sumn)",
          "v(xdsm.lat)", "v(xdsm.ph1)", "v(xdsm.yp)", "v(xdsm.yn)", "v(xdsm.cyp)", "v(xdsm.cyn)", "v(chop)",
          "v(xdsm.xsign.enable)"]
PROBES += [probe for probe in agreement.AGREEMENT_PROBES if probe not in PROBES]


def deck(header, netlist, vdd, stop, input_fs, first_step=FIRST_STEPS[0]):
    levels = "\n".join((ROOT / name).read_text().replace("$ROOT", str(ROOT)) for name in LEVELS)
    differential = input_fs * FULL_SCALE / 2
    release = START + (RESET_CYCLES - 0.25) * PERIOD
    return f"""* modulator at {input_fs:+} FS from a supply ramp and reset
.include "{header}"
.include "{netlist}"
{levels}

* steps of up to 0.5 ns at a relative tolerance of 2e-3 move the mean code and the power less than two correct
* runs of this loop differ; trapezoidal steps ran a fifth faster than gear, but stopped with a timestep too small
* 189 cycles into the 200-cycle run at ff_cold
* KLU solves the extracted first integrator's matrix, with its 2,600 wiring capacitors, faster than SPARSE
.option method=gear reltol=2e-3 klu
* the kit's rppd keeps an internal node that the matrix can lose while the ladder's end drivers are still off on
* the supply ramp (singular matrix, timestep too small at 63 ns); 1 Tohm from every node holds it, 0.5 pA at most
.option rshunt=1e12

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

* wrap trim at its zero code
xdsm vinp vinn clk rst vrefp vrefn vcm vcmi ibias clks {THERMOMETER} {SELECT} wlev wcar chop_next 0 0 0 0 0 vdd 0 dsm
xsel clks rst {THERMOMETER} {SELECT} wlev wcar {" ".join(CODE)} chop chop_next vdd 0 selector_cosim

.control
save {" ".join(PROBES)}
* the selector's XSPICE devices make ngspice cut trtol from 7 to 1 for the whole circuit; at 3 a 420 ns cut at
* tt took 29 % less time with gear, with the same codes and x1 within 0.9 mV, while at 7 x1 held in reset
* moved by 3.5 mV with trapezoidal steps
set xtrtol=3
tran {first_step} {stop} 0 0.5n
wrdata modulator.dat {" ".join(PROBES)}
.endc
.end
"""


def output_codes(data, vdd, cycles=CYCLES):
    """The code of each measured cycle, 0 to 16, sampled half a period after the clock edge."""
    bits = [data[f"v({bit})"] for bit in CODE]
    return transient.logic_word(data["time"], bits, vdd, FIRST + np.arange(cycles) * PERIOD + PERIOD / 2)


def y_settling(data, vdd, cycles, bus="y"):
    """Settling error of y at each latch instant, in LSB, against its value late in phase 2.

    The comparators' bus (cyp, cyn) is y with the chop sign. The quantizer swaps it to the next
    cycle's sign when its sign latch opens in phase 2, so in a cycle whose next sign differs the bus
    is read just before that instead.
    """
    time = data["time"]
    latch = transient.crossings(time, data["v(xdsm.lat)"], vdd / 2)
    latch = latch[(latch > FIRST) & (latch < FIRST + cycles * PERIOD)]
    phase1 = transient.crossings(time, data["v(xdsm.ph1)"], vdd / 2)
    following = np.searchsorted(phase1, latch)
    if latch.size != cycles or following.max() >= phase1.size:
        raise ValueError(f"{latch.size} latch edges in {cycles} cycles")
    # OTA2 holds y through phase 2, so its value just before the next phase 1 is the settled one
    held = phase1[following] - 0.5e-9
    differential = data[f"v(xdsm.{bus}p)"] - data[f"v(xdsm.{bus}n)"]
    if bus == "cy":
        opens = transient.crossings(time, data["v(xdsm.xsign.enable)"], vdd / 2)
        index = np.searchsorted(opens, latch)
        if index.max() >= opens.size or np.any(opens[index] > held):
            raise ValueError("the sign latch did not open in every phase 2")
        now = transient.logic_word(time, [data["v(chop)"]], vdd, latch)
        after = transient.logic_word(time, [data["v(chop)"]], vdd, held + 1.5e-9)
        held = np.where(now != after, opens[index] - 0.1e-9, held)
    return transient.settling_error(time, differential, latch, held, LSB_Y)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--input", type=float, default=INPUT_FS, help="DC input in FS")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="measured cycles after reset")
    parser.add_argument("--no-agreement", action="store_true", help="skip the model run on the same input")
    arguments = parser.parse_args()
    cycles = arguments.cycles

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the last cycle's sign is read 1.5 ns into the next phase 1, which comes up to 1.7 ns late at the slow corners
    stop = FIRST + cycles * PERIOD + 5e-9
    for step in FIRST_STEPS:
        (folder / "modulator.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                                  stop, arguments.input, step))
        (folder / "modulator.dat").unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"ngspice_{step}.log").write_text(run.stdout + run.stderr)
        failed = run.returncode != 0 or "Error" in run.stdout or not (folder / "modulator.dat").exists()
        if not failed or "Timestep too small" not in run.stdout + run.stderr:
            break
        print(f"timestep too small with a {step} first step, see {folder / f'ngspice_{step}.log'}")
    cpu = sum(os.times()[2:4])
    if failed:
        sys.exit(f"ngspice failed; see {folder / f'ngspice_{step}.log'}")

    data = transient.read_wrdata(folder / "modulator.dat", PROBES)
    codes = output_codes(data, vdd, cycles)
    sources = [(data[f"v({node})"], data[f"i({source})"]) for node, source in
               (("vdd", "vsup"), ("vrefp", "vrefp"), ("vrefn", "vrefn"), ("vcm", "vcm"), ("vcmi", "vcmi"))]
    power = transient.delivered_power(data["time"], sources, FIRST, FIRST + cycles * PERIOD)
    common = (data["v(xdsm.xint2.sump)"] + data["v(xdsm.xint2.sumn)"]) / 2
    last = FIRST + (cycles - 1) * PERIOD
    settling = y_settling(data, vdd, cycles, "cy")
    output_settling = y_settling(data, vdd, cycles, "y")
    middles = FIRST + np.arange(cycles) * PERIOD + PERIOD / 2
    chops = transient.logic_word(data["time"], [data["v(chop)"]], vdd, middles)

    print(f"mean_code = {np.mean(codes) - 8:.4f}")
    print(f"mean_error_fs = {transient.mean_error_fs(codes, arguments.input):.5f}")
    print(f"code_sigma = {np.std(codes):.4f}")
    print(f"y_settling_lsb = {np.sqrt(np.mean(settling ** 2)):.4f}")
    print(f"y_settling_worst_lsb = {np.max(np.abs(settling)):.4f}")
    print(f"ota2_settling_lsb = {np.sqrt(np.mean(output_settling ** 2)):.4f}")
    print(f"chop_mean = {np.mean(chops):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"int2_sum_cm_v = {transient.average(data['time'], common, last, last + PERIOD):.4f}")
    print(f"cpu_minutes = {cpu / 60:.2f}")

    # the model on the same input, with block runs at this corner and the run's own carry cycles
    if not arguments.no_agreement:
        before = sum(os.times()[:4])
        try:
            found = agreement.agreement(folder / "agreement", os.environ["SIGNOFF_HEADER"],
                                        os.environ["SIGNOFF_NETLIST"], vdd, os.environ["SIGNOFF_CORNER"],
                                        arguments.input, codes - 8, data, FIRST)
        except (BlockError, RuntimeError, ValueError, FileNotFoundError) as error:
            sys.exit(f"agreement model failed: {error}")
        print(f"model_mean_code = {found['mean_code']:.4f}")
        print(f"agreement_fs = {abs(found['mean_code'] - (np.mean(codes) - 8)) / 8:.5f}")
        print(f"carry_error_up_units = {found['wrap']['wrap_error_up_units']:.4f}")
        print(f"carry_error_down_units = {found['wrap']['wrap_error_down_units']:.4f}")
        print(f"idle_charge_units = {found['idle_charge_units']:.4f}")
        print(f"agreement_cpu_minutes = {(sum(os.times()[:4]) - before) / 60:.2f}")
    print("codes: " + " ".join(str(code - 8) for code in codes))


if __name__ == "__main__":
    main()
