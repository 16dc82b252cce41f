ota open-loop gain in phase 1 of the first integrator, cmfb closed, bias built in the bench

.param cf=320f csum=1920f cout=330f

* supplies and references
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

* pmos bias, the reference branches of the bias cell
* The bias cell has no layout in this configuration, so its branches are copied here as kit devices.
xmdiode ibias ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcopyp vbp ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcopyc vbcp ibias 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrefp refp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmrefc vbp vbcp refp vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmcasc vbcp vbcp vdd vdd sg13_lv_pmos w=3.4u l=1.5u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u
cwbp vbp 0 5f
cwbcp vbcp 0 5f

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

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(sump) v(sumn) v(vbp) v(vbcp) i(vsupd)
op
let idd_ma = -1e3 * i(vsupd)
let out_cm_v = (v(outp) + v(outn)) / 2
let vbp_v = v(vbp)
let vbcp_v = v(vbcp)
print idd_ma out_cm_v vbp_v vbcp_v
ac dec 40 1k 20g

let a = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a_db = db(a)
meas ac gain_db find a_db at=1e3

* loop gain as beta times the ota gain
* Beta is read at 1 MHz: above that the injection source sees the input gate capacitance.
let tv = -(v(sump) - v(sumn)) / (v(inp) - v(inn))
let bv = mag(tv / a)
meas ac beta find bv at=1e6
let loop_db = db(beta * a)
let loop_deg = 180 / pi * cph(beta * a)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase find loop_deg at=ugf_hz
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + loop_phase
print ugf_mhz pm_deg
.endc
.end
