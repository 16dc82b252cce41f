from pathlib import Path

from model.spice import PERIOD, BlockError, simulate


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
