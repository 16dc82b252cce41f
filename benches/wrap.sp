wrap capacitor and array charge, first integrator, fixed code sequence
* The input steps with the code, so every cycle should integrate no charge at all. A wrong wrap
* move shows as 16 units and a late one as a partial unit, while settling leaves a few hundredths,
* so the project's goal holds the worst cycle to 0.25 unit.
.include levels/int1.spice
.include levels/selector_cosim.spice
.include wrap_stimulus.spice
.option method=trap reltol=2e-3
.param tclk=14.2n tstart=20n

* supplies, references and bias
Vsup vdd_src 0 pwl(0 0 10n {vdd})
Rsup vdd_src vdd 0.1
Vrefp vrefp_src 0 pwl(0 0 10n 0.85)
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 pwl(0 0 10n 0.25)
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 pwl(0 0 10n 0.55)
Rcm vcm_src vcm 5
Vcmi vcmi_src 0 pwl(0 0 10n 0.30)
Rcmi vcmi_src vcmi 5
Cdrefp vrefp 0 10p
Cdrefn vrefn 0 10p
Cdcm vcm 0 10p
Cdcmi vcmi 0 10p
Ibias vdd ibias 20u
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} {tstart} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 10n {vdd} {tstart+9.75*tclk} {vdd} {tstart+9.75*tclk+50p} 0)
Rrst rst_src rst 50
xclk clk ph1 ph1d ph2 ph2e lat clks vdd 0 clkgen

* wrap trim at its zero code
xint1 vinp vinn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar 0 0 0 0 0 vbn vbp vbcn vbcp vdd 0 int1
xsel clks rst t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar code0 code1 code2 code3 code4 chop chop_next vdd 0 selector_cosim

* second integrator's sampling and feed-forward capacitors
Cx1p x1p 0 300f
Cx1n x1n 0 300f

.control
save v(x1p) v(x1n) v(ph1) v(wcar) v(wlev)
tran 100p 740n 0 0.5n
wrdata wrap.dat v(x1p) v(x1n) v(ph1)
.endc
.end
