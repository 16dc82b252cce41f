.subckt int2_sc x1p x1n up un sump sumn outp outn vcm vcmi ph1 ph2 ph2e rst vdd vss

* local phase inverses
XMi1n ph1b ph1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1p ph1b ph1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2n ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p ph2b ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMirn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMirp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating path, cs2 tracks x1 and dumps it against vcm
XCs2p cs2tp cs2bp cap_cmim w=8.11u l=8.11u                                                           $ cs2 100 fF, cs2/cf2 = 1/4
XCs2n cs2tn cs2bn cap_cmim w=8.11u l=8.11u
XMs2xpn x1p ph2 cs2bp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ x1 is mid-rail
XMs2xpp x1p ph2b cs2bp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2xnn x1n ph2 cs2bn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2xnp x1n ph2b cs2bn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2cpn vcm ph1 cs2bp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ held at vcm, not shorted, so the node finds its common mode
XMs2cpp vcm ph1b cs2bp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2cnn vcm ph1 cs2bn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2cnp vcm ph1b cs2bn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2ip cs2tp ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2in cs2tn ph2e vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2sp cs2tp ph1 sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2sn cs2tn ph1 sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feed-forward of u and x1, cross-coupled, top plates never reset
* The bottom plates stay on u and x1 in both phases. Switched bottom plates left their channel
* charge on a floating plate at the end of phase 1, which stepped y by up to 0.6 lsb in phase 2.
XCfup sumn up cap_cmim w=11.5u l=11.5u                                                               $ 200 fF, u enters with gain g = 1/2
XCfun sump un cap_cmim w=11.5u l=11.5u
XCfxp sumn x1p cap_cmim w=11.5u l=11.5u                                                              $ 200 fF, x1 enters with gain 2g/k1 = 1/2
XCfxn sump x1n cap_cmim w=11.5u l=11.5u

* feedback capacitors and reset
XCfp sump outp cap_cmim w=16.28u l=16.28u                                                            $ cf2 400 fF
XCfn sumn outn cap_cmim w=16.28u l=16.28u
XMrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMropn outp rst vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMropp outp rstb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMronn outn rst vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMronp outn rstb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire
Cwsump sump vss 15f
Cwsumn sumn vss 15f
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwcs2tp cs2tp vss 3f
Cwcs2tn cs2tn vss 3f
.ends int2_sc
