.subckt dsm vinp vinn clk rst vrefp vrefn vcm vcmi ibias clks t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar chop_next trim0 trim1 trim2 trim3 trim4 vdd vss
xbias ibias vbn vbp vbcn vbcp vbpre vdd vss bias
xclk clk ph1 ph1d ph2 ph2e lat clks vdd vss clkgen
xint1 vinp vinn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar trim0 trim1 trim2 trim3 trim4 vbn vbp vbcn vbcp vdd vss int1
xint2 x1p x1n vinp vinn yp yn vcm vcmi ph1 ph2 ph2e rst vbn vbp vbcn vbcp vdd vss int2
xsign chop_next ph2 sign equaliseb vdd vss signlatch
xladder vrefp vrefn vcm sign tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd vss ladder
xswap yp yn cyp cyn sign rst ph2 vdd vss yswap

* flash on the swapped bus, t(i) trips at (i - 7.5) lsb while sign is low and inverts while it is high
xcmp0 cyp cyn tn7 tp7 lat equaliseb t0 vbpre vdd vss comparator
xcmp1 cyp cyn tn6 tp6 lat equaliseb t1 vbpre vdd vss comparator
xcmp2 cyp cyn tn5 tp5 lat equaliseb t2 vbpre vdd vss comparator
xcmp3 cyp cyn tn4 tp4 lat equaliseb t3 vbpre vdd vss comparator
xcmp4 cyp cyn tn3 tp3 lat equaliseb t4 vbpre vdd vss comparator
xcmp5 cyp cyn tn2 tp2 lat equaliseb t5 vbpre vdd vss comparator
xcmp6 cyp cyn tn1 tp1 lat equaliseb t6 vbpre vdd vss comparator
xcmp7 cyp cyn tn0 tp0 lat equaliseb t7 vbpre vdd vss comparator
xcmp8 cyp cyn tp0 tn0 lat equaliseb t8 vbpre vdd vss comparator
xcmp9 cyp cyn tp1 tn1 lat equaliseb t9 vbpre vdd vss comparator
xcmp10 cyp cyn tp2 tn2 lat equaliseb t10 vbpre vdd vss comparator
xcmp11 cyp cyn tp3 tn3 lat equaliseb t11 vbpre vdd vss comparator
xcmp12 cyp cyn tp4 tn4 lat equaliseb t12 vbpre vdd vss comparator
xcmp13 cyp cyn tp5 tn5 lat equaliseb t13 vbpre vdd vss comparator
xcmp14 cyp cyn tp6 tn6 lat equaliseb t14 vbpre vdd vss comparator
xcmp15 cyp cyn tp7 tn7 lat equaliseb t15 vbpre vdd vss comparator

* reference decoupling
xdecvrefp vrefp vss cap_cmim w=40u l=40u m=4
xdecvrefn vrefn vss cap_cmim w=40u l=40u m=4
xdecvcm vcm vss cap_cmim w=40u l=40u m=4
xdecvcmi vcmi vss cap_cmim w=40u l=40u m=4

* wire
Cwph1 ph1 vss 40f
Cwph1d ph1d vss 20f
Cwph2 ph2 vss 40f
Cwph2e ph2e vss 30f
Cwlat lat vss 60f
Cwx1p x1p vss 15f
Cwx1n x1n vss 15f
Cwyp yp vss 15f
Cwyn yn vss 15f
Cwcyp cyp vss 40f
Cwcyn cyn vss 40f
Cwchop chop_next vss 25f
Cwsign sign vss 40f
Cwequalise equaliseb vss 30f
.ends dsm
