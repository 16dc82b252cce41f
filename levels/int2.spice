.subckt int2 x1p x1n up un yp yn vcm vcmi ph1 ph2 ph2e rst vbn vbp vbcn vbcp vdd vss
xsc x1p x1n up un sump sumn yp yn vcm vcmi ph1 ph2 ph2e rst vdd vss int2_sc
xota sumn sump yp yn yp yn vcm vbp vbcp vdd vss ota
.ends int2
