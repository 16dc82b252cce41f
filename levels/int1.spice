.subckt int1 vinp vinn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar trim0 trim1 trim2 trim3 trim4 vbn vbp vbcn vbcp vdd vss
xsc vinp vinn sump sumn x1p x1n vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar trim0 trim1 trim2 trim3 trim4 vdd vss int1_sc
* inputs crossed, since the feedback capacitors return to the outputs of the same name
xota sumn sump x1p x1n x1p x1n vcm vbp vbcp vdd vss ota
* wires between the two drawn cells, drawn in neither: about 60 um of Metal4 from the
* summing-node ports to the OTA's inputs, and the x1 run to the OTA's outputs and the next stage
Cwsump sump vss 8f
Cwsumn sumn vss 8f
Cwx1p x1p vss 10f
Cwx1n x1n vss 10f
.ends int1
