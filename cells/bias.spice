.subckt bias ibias vbn vbp vbcn vbcp vbpre vdd vss

* reference diode
* 20 uA from the bench, long l for mirror accuracy
XM0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy for the pmos reference
XM1 vbp ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy for the pmos cascode gate
XM2 vbcp ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos reference, cascoded like the ota loads
* 2 uA/um, the ota current-source density
XM3 xp0 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* same density as the ota pmos cascodes
XM4 vbp vbcp xp0 vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pmos cascode gate
* weak diode, vsg of a cascode plus about 0.2 V
XM5 vbcp vbcp vdd vdd sg13_lv_pmos w=3.4u l=1.5u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u

* pmos copies
* 20 uA to the vbn branch
XM6 xp1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM7 vbn vbcp xp1 vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 20 uA to the vbcn diode
XM8 xp2 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM9 vbcn vbcp xp2 vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 20 uA to the preamp tail reference
XM10 xp3 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11 vbpre vbcp xp3 vdd sg13_lv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos sink reference, cascoded like the ota folding sinks
* same density as the ota nmos cascodes
XM12 vbn vbcn xn1 vss sg13_lv_nmos w=2.4u l=0.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
* sink reference unit, long for mirror accuracy
XM13 xn1 vbn vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* weak diode, vgs of a cascode plus about 0.2 V
XM14 vbcn vbcn vss vss sg13_lv_nmos w=0.9u l=2u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* preamp tail reference
* 20 uA, mirrored by every comparator tail
XM15 vbpre vbpre vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire
C1 vbpre vss 20f
C2 vbn vss 5f
C3 vbp vss 5f
C4 vbcn vss 5f
C5 vbcp vss 5f

.ends
