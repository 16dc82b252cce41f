ota2 open-loop gain and phase margin in phi1, common-mode loop, transconductance

.param cf=400f csum=500f cout=1.4p

* supplies
vsup sup 0 {vdd}
rsup sup vdd 0.5
vsupd supd 0 {vdd}
rsupd supd vddd 0.5
ib vdd ibr 20u
rib ibr ibias 100
vcm0 vcm0 0 0.55
rcm vcm0 vcm 10
vcmi0 vcmi0 0 0.3
rcmi vcmi0 vcmi 10

* bias, with the comparator tails on vbpre
xbias ibias vbn vbp vbcn vbcp vbpre vdd 0 bias
cpre vbpre 0 0.2p

* differential loop, broken at the ota inputs
xdut inp inn outp outn outp outn vcm vbp vbcp vddd 0 ota
vinjp inp sump dc 0 ac 0.5
vinjn inn sumn dc 0 ac -0.5
rsp sump vcmi 1g
rsn sumn vcmi 1g
cfp outp sumn {cf}
cfn outn sump {cf}
csp sump 0 {csum}
csn sumn 0 {csum}
clp outp 0 {cout}
cln outn 0 {cout}

* common-mode loop, broken at the sense gates
xcm cinp cinn coutp coutn csp csn vcm vbp vbcp vdd 0 ota
rlp coutp lpp 1meg
rln coutn lpn 1meg
clpp lpp 0 1
clpn lpn 0 1
vtst tst 0 dc 0 ac 1
ebp csp tst lpp 0 1
ebn csn tst lpn 0 1
rcsp cinp vcmi 1g
rcsn cinn vcmi 1g
ccfp coutp cinn {cf}
ccfn coutn cinp {cf}
ccsp cinp 0 {csum}
ccsn cinn 0 {csum}
cclp coutp 0 {cout}
ccln coutn 0 {cout}

* transconductance into held outputs
xgm ginp ginn goutp goutn vcm vcm vcm vbp vbcp vdd 0 ota
vgp ginp vcmi dc 0 ac 0.5
vgn ginn vcmi dc 0 ac -0.5
vhp goutp vcm 0
vhn goutn vcm 0

* start near the working point: with the extracted ota at ff_cold, gmin and source stepping
* both fail and the transient fallback leaves the common-mode copy in its other operating
* point, outputs at vdd with the cascodes off
.nodeset v(outp)=0.55 v(outn)=0.55 v(coutp)=0.55 v(coutn)=0.55
.nodeset v(xdut.foldp)=0.26 v(xdut.foldn)=0.26 v(xdut.boostp)=0.72 v(xdut.boostn)=0.72
.nodeset v(xcm.foldp)=0.26 v(xcm.foldn)=0.26 v(xcm.boostp)=0.72 v(xcm.boostn)=0.72
.nodeset v(xgm.foldp)=0.26 v(xgm.foldn)=0.26 v(xgm.boostp)=0.72 v(xgm.boostn)=0.72

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(sump) v(sumn) v(coutp) v(coutn) v(tst) i(vhp) i(vhn) i(vsupd)
op
let idd_ma = -1e3 * i(vsupd)
let out_cm_v = (v(outp) + v(outn)) / 2
print idd_ma out_cm_v
ac dec 40 1k 20g

* the injection loads the summing node through the gate capacitance, so the
* loop gain is taken as beta times the ota gain, beta read at 1 MHz where that error is small
let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let tv = -(v(sump) - v(sumn)) / (v(inp) - v(inn))
let bv = mag(tv / a)
meas ac beta find bv at=1e6
let tc = -(v(coutp) + v(coutn)) / (2 * v(tst))
let gmv = (i(vhn) - i(vhp))

let gm_ms = 1e3 * mag(gmv[0])
print beta gm_ms

* margins are taken from these by benches/ota_post.py
let loop = beta * a
let loop_re = real(loop)
let loop_im = imag(loop)
let a_re = real(a)
let a_im = imag(a)
let cm_re = real(tc)
let cm_im = imag(tc)
wrdata ota.dat loop_re loop_im a_re a_im cm_re cm_im
.endc
.end
