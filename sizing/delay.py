"""Inverter FO4 delay and NMOS switch on-resistance against size."""

import csv
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
HERE = Path(__file__).resolve().parent

CORNERS = [("tt", "tt", 27, 1.20), ("ss_cold", "ss", -40, 1.08), ("ff_cold", "ff", -40, 1.32)]
INVERTER_WN = [0.5, 1.0, 2.0, 4.0]
SWITCH_W = [1.0, 2.0, 5.0, 10.0]
SWITCH_L = 0.13
SOURCE_LEVELS = [0.0, 0.3]


def mos(name, d, g, s, b, kind, w, l):
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l={l}u ng=1 as={w * 0.34:.3f}p"
            f" ad={w * 0.34:.3f}p ps={2 * (w + 0.34):.2f}u pd={2 * (w + 0.34):.2f}u")


def inverter(tag, a, y, wn):
    return [mos(f"xn{tag}", y, a, "0", "0", "nmos", wn, 0.13),
            mos(f"xp{tag}", y, a, "vdd", "vdd", "pmos", 2 * wn, 0.13)]


def delay_deck(process, temp, vdd, wn):
    lines = ["fo4 inverter", f".lib {KIT}/models/cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)"]
    lines += inverter("a", "in", "a", wn)
    lines += inverter("b", "a", "b", 4 * wn)
    lines += inverter("c", "b", "c", 16 * wn)
    lines += inverter("d", "c", "d", 64 * wn)
    half = vdd / 2
    lines += [".control", "set num_threads=1", "tran 2p 2.2n",
              f"meas tran rise trig v(a) val={half} fall=1 targ v(b) val={half} rise=1",
              f"meas tran fall trig v(a) val={half} rise=1 targ v(b) val={half} fall=1",
              "echo result $&rise $&fall", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(process, temp, vdd, w, level):
    lines = ["switch on-resistance", f".lib {KIT}/models/cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vg g 0 {vdd + level}", f"vs s 0 {level}", f"vd d 0 {level + 0.01}",
             mos("xm1", "d", "g", "s", "0", "nmos", w, SWITCH_L),
             ".control", "set num_threads=1", "op", "echo result $&i(vd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text):
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("result ")]
    if result.returncode != 0 or not found:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return [float(value) for value in found[-1]]


def main():
    rows = []
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
        for corner, process, temp, vdd in CORNERS:
            for wn in INVERTER_WN:
                rise, fall = run(folder, delay_deck(process, temp, vdd, wn))
                if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
                    raise RuntimeError(f"no fo4 edge at {corner}, wn {wn}")
                rows.append((corner, "inverter_fo4", wn, "", f"{(rise + fall) / 2 * 1e12:.1f}", ""))
            for w in SWITCH_W:
                for level in SOURCE_LEVELS:
                    current = abs(run(folder, switch_deck(process, temp, vdd, w, level))[0])
                    rows.append((corner, "nmos_switch", w, level, "", f"{0.01 / current:.0f}"))
    with open(HERE / "delay.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "w_um", "source_v", "delay_ps", "ron_ohm"])
        writer.writerows(rows)


if __name__ == "__main__":
    main()
