clock generator phases at 70.4 MHz
.param tclk=14.2n

* supply and clock source
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {tclk/2-50p} {tclk})
Rclk clk_src clk 50

xdut clk ph1 ph1d ph2 ph2e lat clks vdd 0 clkgen

* loads of the integrators, comparators and selector
Cph1 ph1 0 200f
Cph1d ph1d 0 90f
Cph2 ph2 0 120f
Cph2e ph2e 0 80f
Clat lat 0 180f
Cclks clks 0 5f

.tran 5p 60n
.save v(vdd) v(ph1) v(ph1d) v(ph2) v(ph2e) v(lat) v(clks) i(vsup)

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran t1r when v(ph1)=$&half rise=3
meas tran t1f when v(ph1)=$&half fall=3
meas tran t1r4 when v(ph1)=$&half rise=4
meas tran tdr when v(ph1d)=$&half rise=3
meas tran tdf when v(ph1d)=$&half fall=3
meas tran t2r when v(ph2)=$&half rise=3
meas tran t2f when v(ph2)=$&half fall=4
meas tran ter when v(ph2e)=$&half rise=3
meas tran tef when v(ph2e)=$&half fall=4
meas tran tlr when v(lat)=$&half rise=3
meas tran tsr when v(clks)=$&half rise=3
meas tran idd avg i(vsup) from=30n to=58.4n
let ph1_width_ns = (t1f - t1r) * 1e9
let ph2_width_ns = (t2f - t2r) * 1e9
let ph1d_delay_ns = (tdr - t1r) * 1e9
let ph2e_lead_ns = (t2f - tef) * 1e9
let gap12 = (t2r + ter - abs(t2r - ter)) / 2 - (t1f + tdf + abs(t1f - tdf)) / 2
let gap21 = t1r4 - (t2f + tef + abs(t2f - tef)) / 2
let nonoverlap_ns = (gap12 + gap21 - abs(gap12 - gap21)) / 2 * 1e9
let lat_delay_ns = (tlr - t1f) * 1e9
let clks_skew_ns = (tsr - t1r) * 1e9
let power_uw = -idd * v(vdd)[0] * 1e6
print ph1_width_ns ph2_width_ns ph1d_delay_ns ph2e_lead_ns nonoverlap_ns lat_delay_ns clks_skew_ns power_uw
.endc
.end
