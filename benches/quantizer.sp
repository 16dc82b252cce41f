chopped quantizer, sign latch, ladder with its end drivers, y swap and 16 comparators
* y comes from a source behind the closed-loop output resistance of OTA2 and steps early in
* phase 1. chop_next and chop are registered on clks 0.4 ns late with 80 ps edges, as the selector
* drives them. From cycle 2, after reset, chop runs 0 0 1 1 1 0 1 0 0 0 0 with y at 2 LSB, then 6,
* -6 and -6 LSB, and a 3 LSB step to -3 LSB in the last two cycles, so each swap cycle and the step
* can be read against a settled cycle of the same state and the same y.
.option method=trap reltol=1e-3
.param tclk=14.2n tstart=5n lsb=37.5m

* supplies, references and bias
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.1
Vrefp vrefp_src 0 0.85
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 0.25
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 0.55
Rcm vcm_src vcm 5
Cdrefp vrefp 0 9.6p
Cdrefn vrefn 0 9.6p
Cdcm vcm 0 9.6p
Vladp vrefp vrefp_ladder 0
Vladn vrefn vrefn_ladder 0
Ibias vdd ibias 20u
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias

* clock and reset
Vclk clk_src 0 pulse(0 {vdd} {tstart} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 {vdd} {tstart+1.75*tclk} {vdd} {tstart+1.75*tclk+50p} 0)
Rrst rst_src rst 50
xclk clk ph1 ph1d ph2 ph2e lat clks vdd 0 clkgen
Cph1 ph1 0 200f
Cph1d ph1d 0 90f
Cph2 ph2 0 120f
Cph2e ph2e 0 80f
Clat lat 0 60f

* sign registers on clks
* pattern runs a cycle ahead of chop and moves in phase 2, so each value is taken by the next clks edge
Vpattern pattern 0 pwl(0 0
+ {tstart+2.5*tclk} 0 {tstart+2.5*tclk+50p} {vdd}
+ {tstart+5.5*tclk} {vdd} {tstart+5.5*tclk+50p} 0
+ {tstart+6.5*tclk} 0 {tstart+6.5*tclk+50p} {vdd}
+ {tstart+7.5*tclk} {vdd} {tstart+7.5*tclk+50p} 0)
achopin [clks pattern] [clks_d pattern_d] chop_in
.model chop_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
anext pattern_d clks_d NULL NULL next_d NULL chop_register
achop next_d clks_d NULL NULL chop_d NULL chop_register
.model chop_register d_dff(clk_delay=0.4n set_delay=0.4n reset_delay=0.4n ic=0 rise_delay=1p fall_delay=1p)
achopout [next_d chop_d] [chop_next chop] chop_out
.model chop_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
Cchopnext chop_next 0 25f
Cchop chop 0 25f

* y at the output of OTA2
* each side steps in 1 ns, starting 0.8 ns after the clock edge, behind 250 ohm
Vyp yp_src 0 pwl(0 {0.55+lsb}
+ {tstart+8*tclk+0.8n} {0.55+lsb} {tstart+8*tclk+1.8n} {0.55+3*lsb}
+ {tstart+9*tclk+0.8n} {0.55+3*lsb} {tstart+9*tclk+1.8n} {0.55-3*lsb}
+ {tstart+11*tclk+0.8n} {0.55-3*lsb} {tstart+11*tclk+1.8n} {0.55-1.5*lsb})
Vyn yn_src 0 pwl(0 {0.55-lsb}
+ {tstart+8*tclk+0.8n} {0.55-lsb} {tstart+8*tclk+1.8n} {0.55-3*lsb}
+ {tstart+9*tclk+0.8n} {0.55-3*lsb} {tstart+9*tclk+1.8n} {0.55+3*lsb}
+ {tstart+11*tclk+0.8n} {0.55+3*lsb} {tstart+11*tclk+1.8n} {0.55+1.5*lsb})
Ryp yp_src yp 250
Ryn yn_src yn 250
Cyp yp 0 15f
Cyn yn 0 15f

* quantizer as in dsm
xsign chop_next ph2 sign equaliseb vdd 0 signlatch
xladder vrefp_ladder vrefn_ladder vcm sign tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd 0 ladder
xswap yp yn cyp cyn sign rst ph2 vdd 0 yswap
xcmp0 cyp cyn tn7 tp7 lat equaliseb q0 vbpre vdd 0 comparator
xcmp1 cyp cyn tn6 tp6 lat equaliseb q1 vbpre vdd 0 comparator
xcmp2 cyp cyn tn5 tp5 lat equaliseb q2 vbpre vdd 0 comparator
xcmp3 cyp cyn tn4 tp4 lat equaliseb q3 vbpre vdd 0 comparator
xcmp4 cyp cyn tn3 tp3 lat equaliseb q4 vbpre vdd 0 comparator
xcmp5 cyp cyn tn2 tp2 lat equaliseb q5 vbpre vdd 0 comparator
xcmp6 cyp cyn tn1 tp1 lat equaliseb q6 vbpre vdd 0 comparator
xcmp7 cyp cyn tn0 tp0 lat equaliseb q7 vbpre vdd 0 comparator
xcmp8 cyp cyn tp0 tn0 lat equaliseb q8 vbpre vdd 0 comparator
xcmp9 cyp cyn tp1 tn1 lat equaliseb q9 vbpre vdd 0 comparator
xcmp10 cyp cyn tp2 tn2 lat equaliseb q10 vbpre vdd 0 comparator
xcmp11 cyp cyn tp3 tn3 lat equaliseb q11 vbpre vdd 0 comparator
xcmp12 cyp cyn tp4 tn4 lat equaliseb q12 vbpre vdd 0 comparator
xcmp13 cyp cyn tp5 tn5 lat equaliseb q13 vbpre vdd 0 comparator
xcmp14 cyp cyn tp6 tn6 lat equaliseb q14 vbpre vdd 0 comparator
xcmp15 cyp cyn tp7 tn7 lat equaliseb q15 vbpre vdd 0 comparator
Cwcyp cyp 0 40f
Cwcyn cyn 0 40f
Cwsign sign 0 40f
Cwequalise equaliseb 0 30f

* selector inputs
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f
Cq8 q8 0 5f
Cq9 q9 0 5f
Cq10 q10 0 5f
Cq11 q11 0 5f
Cq12 q12 0 5f
Cq13 q13 0 5f
Cq14 q14 0 5f
Cq15 q15 0 5f

.control
set num_threads=1
save v(ph1) v(chop) v(yp) v(yn) v(cyp) v(cyn) v(xswap.short) v(vrefp_ladder) v(vrefn_ladder)
+ v(clks) v(ph2) v(lat) v(sign) v(xsign.enable) v(equaliseb)
+ v(xladder.top) v(xladder.bottom) i(vladp) i(vladn)
+ v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 20p 189.6n 0 0.2n
wrdata quantizer.dat v(ph1) v(chop) v(yp) v(yn) v(cyp) v(cyn) v(xswap.short) v(vrefp_ladder) v(vrefn_ladder)
+ v(clks) v(ph2) v(lat) v(sign) v(xsign.enable) v(equaliseb)
+ v(xladder.top) v(xladder.bottom) i(vladp) i(vladn)
+ v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7)
+ v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
