.subckt ota inp inn outp outn cmsp cmsn vcm vbp vbcp vdd vss

* input pair
* 1.6 mA tail, 68 reference units at its low vsd; current moved here from the
* output branches, since the loop settles linearly at ss_hot and gm sets it
XM1 tail vbp vdd vdd sg13_lv_pmos w=680u l=0.5u ng=68 as=132.6p ad=129.2p ps=729.2u pd=705.8u
* 10.2 mS at 0.8 mA at tt, 8.7 mS at ss_hot
XM2 foldn inp tail tail sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
* body on the tail keeps vsg low at 1.08 V
XM3 foldp inn tail tail sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* folding sinks
* the cmfb replica sets their gates
* 0.6 mA, source on the sense node, so the output common mode steers it
XM4 foldp cmfb sense vss sg13_lv_nmos w=180u l=0.5u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
* 0.5 mA fixed part, keeps the sense node low at the slow corners
XM5 foldp cmfb vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u
* 0.6 mA, steered
XM6 foldn cmfb sense vss sg13_lv_nmos w=180u l=0.5u ng=18 as=34p ad=30.6p ps=206.8u pd=186.1u
* 0.5 mA fixed part
XM7 foldn cmfb vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=13.6p ad=10.2p ps=82.72u pd=62.04u

* common-mode sense
* triode, 64 mV at tt; l=0.3u still conducts at ss_cold with the gate at 0.55 V
XM8 sense cmsp vss vss sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u
* triode, the other half; a differential swing cancels between the two
XM9 sense cmsn vss vss sg13_lv_nmos w=48u l=0.3u ng=6 as=10.88p ad=8.16p ps=66.72u pd=50.04u

* nmos cascodes
* 0.31 mA, gate driven by the booster
XM10 outp boostp foldp vss sg13_lv_nmos w=48u l=0.4u ng=10 as=9.792p ad=8.16p ps=61.68u pd=51.4u
* 0.31 mA, gate driven by the booster
XM11 outn boostn foldn vss sg13_lv_nmos w=48u l=0.4u ng=10 as=9.792p ad=8.16p ps=61.68u pd=51.4u

* cascode gain boosters
* 160 uA, its vgs sets the folding nodes near 0.26 V
XM12 boostp foldp vss vss sg13_lv_nmos w=160u l=0.5u ng=8 as=34p ad=27.2p ps=203.4u pd=162.7u
* 160 uA, same
XM13 boostn foldn vss vss sg13_lv_nmos w=160u l=0.5u ng=8 as=34p ad=27.2p ps=203.4u pd=162.7u
* 160 uA, eight units, so the cascode gate swings back within 1 ns after the output clips
XM14 boostp vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u
* 160 uA, eight units
XM15 boostn vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* pmos loads
* 0.31 mA, 14 reference units
XM16 loadp vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 as=28.7p ad=26.6p ps=159.7u pd=145.3u
* 0.31 mA, 14 reference units
XM17 loadn vbp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 as=28.7p ad=26.6p ps=159.7u pd=145.3u
* 0.31 mA cascode
XM18 outp vbcp loadp vdd sg13_lv_pmos w=84u l=0.4u ng=14 as=17.2p ad=16p ps=98.1u pd=89.3u
* 0.31 mA cascode
XM19 outn vbcp loadn vdd sg13_lv_pmos w=84u l=0.4u ng=14 as=17.2p ad=16p ps=98.1u pd=89.3u

* cmfb replica
* a copy of one folding side at 1/12 of the current: with the sense gates at vcm its
* sinks carry what the pmos side delivers, so the output common mode settles on vcm
* four units, copies the cascoded loads
XM20 replicaload vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
XM21 cmfb vbcp replicaload vdd sg13_lv_pmos w=24u l=0.4u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
* 4 units, copies the tail; the device below holds it at the tail's vsd, which
* falls to 0.2 V at ss_cold
XM22 replicatail vbp vdd vdd sg13_lv_pmos w=40.4u l=0.5u ng=4 as=10.3p ad=6.868p ps=62.64u pd=41.76u
* input device density, gate on vbcp near the input common mode
XM23 cmfb vbcp replicatail replicatail sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
* sinks and sense at 1/12, same finger widths
XM24 replicafold cmfb replicasense vss sg13_lv_nmos w=30u l=0.5u ng=3 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XM25 replicafold cmfb vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* triode on vcm
XM26 replicasense vcm vss vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* cascode and booster copy the folding node voltage, so the sinks match in vds
XM27 cmfb replicaboost replicafold vss sg13_lv_nmos w=19.2u l=0.4u ng=4 as=4.896p ad=3.264p ps=30.84u pd=20.56u
XM28 replicaboost replicafold vss vss sg13_lv_nmos w=40u l=0.5u ng=2 as=13.6p ad=6.8p ps=81.36u pd=40.68u
* 40 uA, two units
XM29 replicaboost vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* cmfb feed-forward
* the sink gates follow the sense node through their cgs above 50 MHz; these
* drive them with the output common mode instead, worth 15 deg of cm phase margin
XC1 cmfb cmsp cap_cmim w=4u l=4u
XC2 cmfb cmsn cap_cmim w=4u l=4u

.ends
