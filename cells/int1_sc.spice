.subckt int1_sc vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar vdd vss

* local phase inverses
XMi2n ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p ph2b ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1dn ph1db ph1d vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ drives the 17 latch gates
XMi1dp ph1db ph1d vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMirn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMirp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input sampling, bottom plate through bootstrapped switches
Xbootp vinp csbp ph2 ph2b vdd vss bootsw
Xbootn vinn csbn ph2 ph2b vdd vss bootsw
XCcsp cstp csbp cap_cmim w=20.6u l=20.6u                                                             $ cs 640 fF, equal to the array
XCcsn cstn csbn cap_cmim w=20.6u l=20.6u
XMstip cstp ph2e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ opens first, sets the sampling instant
XMstin cstn ph2e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMstsp cstp ph1 sump vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u             $ ron about 150 ohm at 0.30 V, well under the opamp tau
XMstsn cstn ph1 sumn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMi1en ph1dd ph1db vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ holds the short back to the array and wrap edges
XMi1ep ph1dd ph1db vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMshortn csbp ph1dd csbn vss sg13_lv_nmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u          $ mid-rail, long channel for lower vt
XMshortp csbp ph1db csbn vdd sg13_lv_pmos w=16u l=0.4u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* feedback capacitors and reset
XCfp sump outp cap_cmim w=14.55u l=14.55u                                                            $ cf1 320 fF, integrator gain 2
XCfn sumn outn cap_cmim w=14.55u l=14.55u
XMrsp sump rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrsn sumn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMropn outp rst vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMropp outp rstb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMronn outn rst vcm vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMronp outn rstb vcm vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unit array, top plates fixed on the summing nodes
* Each unit's level is latched on ph1d, so the array steps together with Cs and the wrap
* capacitor instead of one clock-to-output delay after clks; the skew kicked OTA1 into clipping.
XMl0n sel0 ph1d lq0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl0p sel0 ph1db lq0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs0n lqb0 lq0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs0p lqb0 lq0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk0n lq0 lqb0 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ weak keeper, overdriven by the pass gate
XMk0p lq0 lqb0 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap0n abp0 lqb0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ only 0.3 V of overdrive from vrefp at ss_hot
XMap0p abp0 lqb0 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan0n abn0 lq0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan0p abn0 lq0 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup0 sump abp0 cap_cmim w=5.11u l=5.11u                                                             $ cu 40 fF, sigma about 0.19 %
XCun0 sumn abn0 cap_cmim w=5.11u l=5.11u
XMl1n sel1 ph1d lq1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1p sel1 ph1db lq1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1n lqb1 lq1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1p lqb1 lq1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk1n lq1 lqb1 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk1p lq1 lqb1 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap1n abp1 lqb1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap1p abp1 lqb1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan1n abn1 lq1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan1p abn1 lq1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup1 sump abp1 cap_cmim w=5.11u l=5.11u
XCun1 sumn abn1 cap_cmim w=5.11u l=5.11u
XMl2n sel2 ph1d lq2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2p sel2 ph1db lq2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2n lqb2 lq2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2p lqb2 lq2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk2n lq2 lqb2 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2p lq2 lqb2 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap2n abp2 lqb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap2p abp2 lqb2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan2n abn2 lq2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan2p abn2 lq2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup2 sump abp2 cap_cmim w=5.11u l=5.11u
XCun2 sumn abn2 cap_cmim w=5.11u l=5.11u
XMl3n sel3 ph1d lq3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3p sel3 ph1db lq3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3n lqb3 lq3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs3p lqb3 lq3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk3n lq3 lqb3 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk3p lq3 lqb3 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap3n abp3 lqb3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap3p abp3 lqb3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan3n abn3 lq3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan3p abn3 lq3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup3 sump abp3 cap_cmim w=5.11u l=5.11u
XCun3 sumn abn3 cap_cmim w=5.11u l=5.11u
XMl4n sel4 ph1d lq4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4p sel4 ph1db lq4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4n lqb4 lq4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs4p lqb4 lq4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk4n lq4 lqb4 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk4p lq4 lqb4 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap4n abp4 lqb4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap4p abp4 lqb4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan4n abn4 lq4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan4p abn4 lq4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup4 sump abp4 cap_cmim w=5.11u l=5.11u
XCun4 sumn abn4 cap_cmim w=5.11u l=5.11u
XMl5n sel5 ph1d lq5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5p sel5 ph1db lq5 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs5n lqb5 lq5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5p lqb5 lq5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk5n lq5 lqb5 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk5p lq5 lqb5 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap5n abp5 lqb5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap5p abp5 lqb5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan5n abn5 lq5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan5p abn5 lq5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup5 sump abp5 cap_cmim w=5.11u l=5.11u
XCun5 sumn abn5 cap_cmim w=5.11u l=5.11u
XMl6n sel6 ph1d lq6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl6p sel6 ph1db lq6 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs6n lqb6 lq6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6p lqb6 lq6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk6n lq6 lqb6 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk6p lq6 lqb6 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap6n abp6 lqb6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap6p abp6 lqb6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan6n abn6 lq6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan6p abn6 lq6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup6 sump abp6 cap_cmim w=5.11u l=5.11u
XCun6 sumn abn6 cap_cmim w=5.11u l=5.11u
XMl7n sel7 ph1d lq7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl7p sel7 ph1db lq7 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs7n lqb7 lq7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7p lqb7 lq7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk7n lq7 lqb7 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk7p lq7 lqb7 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap7n abp7 lqb7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap7p abp7 lqb7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan7n abn7 lq7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan7p abn7 lq7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup7 sump abp7 cap_cmim w=5.11u l=5.11u
XCun7 sumn abn7 cap_cmim w=5.11u l=5.11u
XMl8n sel8 ph1d lq8 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl8p sel8 ph1db lq8 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs8n lqb8 lq8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs8p lqb8 lq8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk8n lq8 lqb8 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk8p lq8 lqb8 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap8n abp8 lqb8 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap8p abp8 lqb8 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan8n abn8 lq8 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan8p abn8 lq8 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup8 sump abp8 cap_cmim w=5.11u l=5.11u
XCun8 sumn abn8 cap_cmim w=5.11u l=5.11u
XMl9n sel9 ph1d lq9 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl9p sel9 ph1db lq9 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs9n lqb9 lq9 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs9p lqb9 lq9 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk9n lq9 lqb9 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk9p lq9 lqb9 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap9n abp9 lqb9 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap9p abp9 lqb9 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan9n abn9 lq9 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan9p abn9 lq9 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup9 sump abp9 cap_cmim w=5.11u l=5.11u
XCun9 sumn abn9 cap_cmim w=5.11u l=5.11u
XMl10n sel10 ph1d lq10 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl10p sel10 ph1db lq10 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs10n lqb10 lq10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs10p lqb10 lq10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk10n lq10 lqb10 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk10p lq10 lqb10 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap10n abp10 lqb10 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap10p abp10 lqb10 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan10n abn10 lq10 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan10p abn10 lq10 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup10 sump abp10 cap_cmim w=5.11u l=5.11u
XCun10 sumn abn10 cap_cmim w=5.11u l=5.11u
XMl11n sel11 ph1d lq11 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl11p sel11 ph1db lq11 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs11n lqb11 lq11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs11p lqb11 lq11 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk11n lq11 lqb11 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk11p lq11 lqb11 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap11n abp11 lqb11 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap11p abp11 lqb11 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan11n abn11 lq11 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan11p abn11 lq11 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup11 sump abp11 cap_cmim w=5.11u l=5.11u
XCun11 sumn abn11 cap_cmim w=5.11u l=5.11u
XMl12n sel12 ph1d lq12 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl12p sel12 ph1db lq12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs12n lqb12 lq12 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs12p lqb12 lq12 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk12n lq12 lqb12 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk12p lq12 lqb12 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap12n abp12 lqb12 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap12p abp12 lqb12 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan12n abn12 lq12 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan12p abn12 lq12 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup12 sump abp12 cap_cmim w=5.11u l=5.11u
XCun12 sumn abn12 cap_cmim w=5.11u l=5.11u
XMl13n sel13 ph1d lq13 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl13p sel13 ph1db lq13 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs13n lqb13 lq13 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs13p lqb13 lq13 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk13n lq13 lqb13 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk13p lq13 lqb13 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap13n abp13 lqb13 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap13p abp13 lqb13 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan13n abn13 lq13 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan13p abn13 lq13 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup13 sump abp13 cap_cmim w=5.11u l=5.11u
XCun13 sumn abn13 cap_cmim w=5.11u l=5.11u
XMl14n sel14 ph1d lq14 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl14p sel14 ph1db lq14 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs14n lqb14 lq14 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs14p lqb14 lq14 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk14n lq14 lqb14 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk14p lq14 lqb14 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap14n abp14 lqb14 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap14p abp14 lqb14 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan14n abn14 lq14 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan14p abn14 lq14 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup14 sump abp14 cap_cmim w=5.11u l=5.11u
XCun14 sumn abn14 cap_cmim w=5.11u l=5.11u
XMl15n sel15 ph1d lq15 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl15p sel15 ph1db lq15 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs15n lqb15 lq15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs15p lqb15 lq15 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk15n lq15 lqb15 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk15p lq15 lqb15 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap15n abp15 lqb15 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap15p abp15 lqb15 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan15n abn15 lq15 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan15p abn15 lq15 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup15 sump abp15 cap_cmim w=5.11u l=5.11u
XCun15 sumn abn15 cap_cmim w=5.11u l=5.11u

* wrap capacitor, 16 units in one group per side
XCwp0 cwtp cwbp cap_cmim w=5.11u l=5.11u                                                             $ equal to the array
XCwp1 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp2 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp3 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp4 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp5 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp6 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp7 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp8 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp9 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp10 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp11 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp12 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp13 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp14 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwp15 cwtp cwbp cap_cmim w=5.11u l=5.11u
XCwn0 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn1 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn2 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn3 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn4 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn5 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn6 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn7 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn8 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn9 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn10 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn11 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn12 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn13 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn14 cwtn cwbn cap_cmim w=5.11u l=5.11u
XCwn15 cwtn cwbn cap_cmim w=5.11u l=5.11u
XMwtip cwtp ph2e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwtin cwtn ph2e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwtsp cwtp ph1 sump vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwtsn cwtn ph1 sumn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwb1n wqbd wq vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u                 $ one stage to the negative plate, two to the positive one
XMwb1p wqbd wq vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwb2n wqd wqbd vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwb2p wqd wqbd vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMwdpn cwbp wqd vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u      $ 16 unit drivers, so the wrap moves with the array
XMwdpp cwbp wqd vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMwdnn cwbn wqbd vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMwdnp cwbn wqbd vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* wrap level latch, open in phase 2 or on a carry in phase 1d
XMwe1na wcb ph1d we1_x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe1nb we1_x wcar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe1pa wcb ph1d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe1pb wcb wcar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe2na wen ph2b we2_x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe2nb we2_x wcb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe2pa wen ph2b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe2pb wen wcb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe3n wenb wen vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwe3p wenb wen vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwln wlev wen wq vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ drives the wrap buffers, so wide
XMwlp wlev wenb wq vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwk1n wqb wq vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwk1p wqb wq vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwk2n wfb wqb vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ weak keeper
XMwk2p wfb wqb vdd vdd sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMwkn wfb wenb wq vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwkp wfb wen wq vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire
Cwsump sump vss 25f
Cwsumn sumn vss 25f
Cwoutp outp vss 10f
Cwoutn outn vss 10f
Cwcwtp cwtp vss 8f
Cwcwtn cwtn vss 8f
Cwcstp cstp vss 5f
Cwcstn cstn vss 5f
Cwcsbp csbp vss 8f
Cwcsbn csbn vss 8f
.ends int1_sc
