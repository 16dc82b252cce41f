.subckt bootsw in out clk clkb vdd vss

* main switch
XMs in gate out vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u            $ ron about 60 ohm at vgs = vdd, 640 fF tracks in 8 tau

* boost capacitor charged to vdd while off
XCb top bot cap_cmim w=14u l=14u                                                          $ 296 fF, the gate boosts to about 0.85 vdd
XMtop top gate vdd top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ nwell on the boosted node
XMbot bot clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate discharge, cascoded against the boosted gate
XMoffc gate vdd offm vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff offm clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* turn-on
XMon gate ctl top top sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                  $ passes the boosted top plate to the gate
XMctlp ctl clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMctln ctl clk bot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                 $ gate of Mon follows the input, so no oxide sees more than vdd
XMin bot gate in vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends bootsw
