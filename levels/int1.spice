.subckt int1 vinp vinn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar vbn vbp vbcn vbcp vdd vss
xsc vinp vinn sump sumn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar vdd vss int1_sc
* inputs crossed, since the feedback capacitors return to the outputs of the same name
xota sumn sump x1p x1n x1p x1n vcm vbn vbp vbcn vbcp vdd vss ota
.ends int1
