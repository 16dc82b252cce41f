import os
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from model import run as model  # noqa: E402
from model.capacitors import capacitors, summing_parasitic  # noqa: E402
from model.parameters import parameters  # noqa: E402
from model.spice import VREFN, VREFP, BlockError  # noqa: E402
from model.quantizer import SWAP_STEP, absorbed_rms, swap_and_step_errors  # noqa: E402
from model.thresholds import threshold_parameters  # noqa: E402
from model.trim import foreground, trim_step  # noqa: E402
from model.wrap import net_wrap_error  # noqa: E402

ESTIMATES = ROOT / "model" / "estimates.toml"
FS = model.FS_HZ

RECORD = 1 << 20
SHORT_RECORD = 1 << 16
TONE_HZ = 699e3
AMPLITUDE_FS = 0.5

# low-level records whose noise powers are averaged, 2^23 points in all
DR_LEVEL_DBFS = -70
DR_SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
STF_HZ = {"stf_100k_db": 100e3, "stf_1100k_db": 1.1e6, "stf_2100k_db": 2.1e6}

# what a sampled run takes from the plain run of its corner
ESTIMATED = ["cs2_f", "cf2_f", "cx_f", "cuf_f", "ota1_gain", "ota2_gain", "ota1_in_v", "ota1_out_v",
             "ota2_in_v", "ota2_out_v", "ota1_gm_s", "ota1_islew_a", "ota1_cload_f", "ota2_gm_s", "ota2_islew_a",
             "ota2_cload_f", "settle1_s", "settle2_s", "wrap_error_up_units", "wrap_error_down_units",
             "noise_input_vrms", "noise_quantizer_vrms", "idle_charge_units"]
# not model parameters, but needed again by a sampled run
SUPPORT = ["ota_in_cap_f", "ota2_out_cm_v"]
ESTIMATE_NOTE = "noise: estimate from .noise, since the devices are silent in a transient"
TRIM_NOTE = "trim: code chosen by the start-up measurement on the model's codes and carries"


def cpu_minutes():
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def corner_estimates(corner):
    if not ESTIMATES.exists():
        raise SystemExit(f"{ESTIMATES} is missing, so a sampled run has no per-corner estimates")
    table = tomllib.loads(ESTIMATES.read_text())
    if corner not in table:
        raise SystemExit(f"{ESTIMATES} has no estimates for {corner}")
    entry = table[corner]
    missing = [name for name in ESTIMATED + SUPPORT + SWAP_STEP if name not in entry]
    if missing:
        raise SystemExit(f"{ESTIMATES} lacks {', '.join(missing)} at {corner}")
    return entry


def estimates_section(corner, params, support):
    """The plain run's figures as a section of model/estimates.toml."""
    lines = [f"[{corner}]", f'source = "plain run of the model bench at {corner}"']
    for name in ESTIMATED + SUPPORT + SWAP_STEP + ["trim_step_units"]:
        value = params.get(name, support.get(name))
        if isinstance(value, list):
            lines.append(f"{name} = [{', '.join(repr(float(item)) for item in value)}]")
        else:
            lines.append(f"{name} = {float(value)!r}")
    return "\n".join(lines) + "\n"


def tone(params_path, folder, cycles, amplitude, frequency, trim, chop=True, seed=1):
    codes = model.run(params_path, folder, cycles, amplitude_fs=amplitude, frequency_hz=frequency, dem="ns",
                      chop=chop, seed=seed, trim=trim)
    return spectrum.analyse(codes, fs=FS, tone_hz=frequency)


def print_trim(found, net, params, prefix=""):
    print(TRIM_NOTE)
    print(f"trim_code = {found['code']}")
    print(f"trim_zero_code = {found['zero_code']:.2f}")
    print(f"trim_found_step_units = {found['step_units']:.5f}")
    print(f"trim_found_error_units = {found['untrimmed_units']:.5f}")
    print(f"{prefix}net_wrap_error_trimmed_units = {net + found['code'] * params['trim_step_units']:.5f}")


def plain(folder, header, netlist, vdd, corner):
    params, support, details = parameters(header, netlist, folder, vdd, corner, quantizer=False)
    swap_step = swap_and_step_errors(header, netlist, folder / "swap_step", vdd)
    params.update({name: swap_step[name] for name in SWAP_STEP})
    (folder / "estimates.toml").write_text(estimates_section(corner, params, support))
    thresholds, found = threshold_parameters(header, netlist, folder, vdd, support["ota2_out_cm_v"])
    params.update(thresholds)
    params_path = folder / "model.params"
    model.write_params(params_path, params)
    trimmed = foreground(params_path, folder / "trim")
    code = trimmed["code"]

    frequency = spectrum.coherent_frequency(TONE_HZ, RECORD, FS)
    main = tone(params_path, folder / "tone", RECORD, AMPLITUDE_FS, frequency, code)

    low = [tone(params_path, folder / f"low_{seed}", RECORD, 10 ** (DR_LEVEL_DBFS / 20), frequency, code, seed=seed)
           for seed in DR_SEEDS]
    low_noise = [found["noise_dbfs"] for found in low]
    stf = {}
    for name, target in STF_HZ.items():
        frequency_stf = spectrum.coherent_frequency(target, SHORT_RECORD, FS)
        found_stf = tone(params_path, folder / name, SHORT_RECORD, AMPLITUDE_FS, frequency_stf, code)
        stf[name] = found_stf["signal_dbfs"] - 20 * np.log10(AMPLITUDE_FS)

    noise = details["noise"]
    print("figures from the real-number model, parameters from block runs at this corner")
    print(ESTIMATE_NOTE)
    print(f"sndr_db = {main['sndr_db']:.3f}")
    print(f"sfdr_dbc = {main['sfdr_dbc']:.3f}")
    print(f"signal_dbfs = {main['signal_dbfs']:.3f}")
    print(f"noise_dbfs = {main['noise_dbfs']:.3f}")
    print(f"spur_khz = {main['spur_hz'] / 1e3:.1f}")
    print(f"dr_db = {spectrum.noise_dynamic_range(low_noise):.3f}")
    print(f"low_level_noise_dbfs = {-spectrum.noise_dynamic_range(low_noise):.3f}")
    print(f"low_level_noise_spread_db = {max(low_noise) - min(low_noise):.3f}")
    for name, value in stf.items():
        print(f"{name} = {value:.4f}")
    print(f"threshold_static_rms_mv = {found['static_rms_v'] * 1e3:.4f}")
    print(f"threshold_offset_rms_mv = {np.sqrt(np.mean(np.square(found['offset_v']))) * 1e3:.4f}")
    print(f"threshold_swap_rms_mv = {absorbed_rms(params['threshold_swap_v']) * 1e3:.4f}")
    print(f"threshold_step_rms_mv = {absorbed_rms(params['threshold_step_v']) * 1e3:.4f}")
    print(f"threshold_step_codes = {params['threshold_step_codes']:g}")
    print(f"noise_input_uvrms = {params['noise_input_vrms'] * 1e6:.2f}")
    print(f"noise_quantizer_uvrms = {params['noise_quantizer_vrms'] * 1e6:.2f}")
    for part, value in noise["in_band_v2"].items():
        print(f"noise_in_band_{part}_v2 = {value:.4g}")
    print(f"noise_in_band_v2 = {sum(noise['in_band_v2'].values()):.4g}")
    print(f"switch_kt_c_ratio = {noise['kt_c_ratio']:.4f}")
    print(f"ota1_gain_db = {20 * np.log10(params['ota1_gain']):.2f}")
    print(f"ota1_tau_ns = {details['ota']['ota1_tau_s'] * 1e9:.4f}")
    print(f"ota2_tau_ns = {details['ota']['ota2_tau_s'] * 1e9:.4f}")
    print(f"ota2_out_cm_v = {support['ota2_out_cm_v']:.4f}")
    print(f"settle1_ns = {params['settle1_s'] * 1e9:.3f}")
    print(f"settle2_ns = {params['settle2_s'] * 1e9:.3f}")
    print(f"wrap_error_up_units = {params['wrap_error_up_units']:.4f}")
    print(f"wrap_error_down_units = {params['wrap_error_down_units']:.4f}")
    print(f"unit_step_ratio = {details['wrap']['unit_step_ratio']:.5f}")
    print(f"array_transient_over_ac = {details['wrap']['array_over_ac']:.5f}")
    units = np.asarray(params["cu_f"])
    print(f"unit_mean_ff = {units.mean() * 1e15:.4f}")
    print(f"unit_spread_pct = {units.std() / units.mean() * 100:.4f}")
    print(f"cw_over_array = {params['cw_f'] / units.sum():.5f}")
    print(f"cs_over_array = {params['cs_f'] / units.sum():.5f}")
    print(f"cs_over_array_transient = {details['charge']['cs_over_array_transient']:.5f}")
    print(f"idle_charge_units = {params['idle_charge_units']:.5f}")
    net = net_wrap_error(params["wrap_error_up_units"], params["wrap_error_down_units"], params["cw_f"] / units.sum())
    print(f"net_wrap_error_units = {net:.5f}")
    print(f"net_wrap_error_transient_units = {details['wrap']['net_wrap_error_transient_units']:.5f}")
    for name in ("trim_step_units", "trim_range_units", "trim_high_units", "trim_low_units"):
        print(f"{name} = {details['wrap'][name]:.5f}")
    print_trim(trimmed, net, params)


def sampled(folder, header, netlist, vdd, corner, seed):
    entry = corner_estimates(corner)
    caps = capacitors(header, netlist, folder / "capacitors", vdd)
    thresholds, found = threshold_parameters(header, netlist, folder, vdd, entry["ota2_out_cm_v"])
    params = {name: entry[name] for name in ESTIMATED}
    params.update({
        "corner": corner,
        "vref_v": VREFP - VREFN,
        "cs_f": caps["cs_f"], "cf1_f": caps["cf1_f"], "cw_f": caps["cw_f"], "cu_f": caps["cu_f"],
        "cp1_f": summing_parasitic(caps, entry["ota_in_cap_f"]),
        "trim_step_units": trim_step(corner),
        "estimated": ESTIMATED + SWAP_STEP + ["trim_step_units"],
    })
    params.update({name: entry[name] for name in SWAP_STEP})
    params.update(thresholds)
    params_path = folder / "model.params"
    model.write_params(params_path, params)
    trimmed = foreground(params_path, folder / "trim", seed=seed)
    code = trimmed["code"]

    frequency = spectrum.coherent_frequency(TONE_HZ, RECORD, FS)
    chopped = tone(params_path, folder / "chop", RECORD, AMPLITUDE_FS, frequency, code, seed=seed)
    plain_sign = tone(params_path, folder / "nochop", RECORD, AMPLITUDE_FS, frequency, code, chop=False, seed=seed)

    units = np.asarray(caps["cu_f"])
    print(f"figures from the real-number model, sample {seed}: capacitors and thresholds simulated, the rest from "
          f"{ESTIMATES.relative_to(ROOT)}")
    print(ESTIMATE_NOTE)
    print(f"sfdr_dbc = {chopped['sfdr_dbc']:.3f}")
    print(f"sfdr_nochop_dbc = {plain_sign['sfdr_dbc']:.3f}")
    print(f"sample_sndr_db = {chopped['sndr_db']:.3f}")
    print(f"spur_khz = {chopped['spur_hz'] / 1e3:.1f}")
    print(f"threshold_static_rms_mv = {found['static_rms_v'] * 1e3:.4f}")
    print(f"threshold_offset_rms_mv = {np.sqrt(np.mean(np.square(found['offset_v']))) * 1e3:.4f}")
    print(f"unit_spread_pct = {units.std() / units.mean() * 100:.4f}")
    print(f"cw_over_array = {caps['cw_f'] / units.sum():.5f}")
    net = net_wrap_error(entry["wrap_error_up_units"], entry["wrap_error_down_units"], caps["cw_f"] / units.sum())
    print(f"sample_net_wrap_error_units = {net:.5f}")
    print_trim(trimmed, net, params, prefix="sample_")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        if seed:
            sampled(folder, header, netlist, vdd, corner, int(seed))
        else:
            plain(folder, header, netlist, vdd, corner)
    except (BlockError, RuntimeError, ValueError, FileNotFoundError) as error:
        sys.exit(f"model bench failed: {error}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
