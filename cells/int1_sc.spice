.subckt int1_sc vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar vdd vss

* local phase inverses
XMi2n ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2p ph2b ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ph1dd trails ph1db by one fast stage, so the two halves of every pass gate reach their
* thresholds together and a latch node rises as early as it falls.
XMi1dn ph1db ph1d vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u        $ pmos halves of 34 pass gates, 144 um of gate
XMi1dp ph1db ph1d vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMi1fn ph1dd ph1db vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u         $ nmos halves and the cs short
XMi1fp ph1dd ph1db vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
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
* Cs bottom plates shorted on ph1dd. A mid-rail transmission gate had 1.1 kOhm at ss_cold and
* moved Cs's charge several hundred ps after the array's, so OTA1 took the whole code.
Xshortp csbp csm ph1dd ph1db vdd vss bootsw                                                            $ two in series, so no oxide sees more than in the input switch
Xshortn csbn csm ph1dd ph1db vdd vss bootsw
XCqp csbp ph1dd cap_cmim w=5.8u l=5.8u                                                                   $ gives back the channel charge of the short, which pulled the summing nodes 27 mV low at ff_cold
XCqn csbn ph1dd cap_cmim w=5.8u l=5.8u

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
* Both sides of each unit's latch are written through their own pass gate, so the positive
* and negative plates move together.
XMb0n selb0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ complement for the second pass gate, settles before ph1d
XMb0p selb0 sel0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl0n sel0 ph1dd lq0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl0p sel0 ph1db lq0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm0n selb0 ph1dd lqb0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm0p selb0 ph1db lqb0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk0n lqb0 lq0 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ weak keepers, overdriven by the pass gates
XMk0p lqb0 lq0 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj0n lq0 lqb0 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj0p lq0 lqb0 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap0n abp0 lqb0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ only 0.3 V of overdrive from vrefp at ss_hot
XMap0p abp0 lqb0 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan0n abn0 lq0 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan0p abn0 lq0 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup0 sump abp0 cap_cmim w=5.11u l=5.11u                                                               $ cu 40 fF, sigma about 0.19 %
XCun0 sumn abn0 cap_cmim w=5.11u l=5.11u
XMb1n selb1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1p selb1 sel1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1n sel1 ph1dd lq1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl1p sel1 ph1db lq1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm1n selb1 ph1dd lqb1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm1p selb1 ph1db lqb1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk1n lqb1 lq1 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk1p lqb1 lq1 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj1n lq1 lqb1 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj1p lq1 lqb1 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap1n abp1 lqb1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap1p abp1 lqb1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan1n abn1 lq1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan1p abn1 lq1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup1 sump abp1 cap_cmim w=5.11u l=5.11u
XCun1 sumn abn1 cap_cmim w=5.11u l=5.11u
XMb2n selb2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2p selb2 sel2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2n sel2 ph1dd lq2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl2p sel2 ph1db lq2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm2n selb2 ph1dd lqb2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm2p selb2 ph1db lqb2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk2n lqb2 lq2 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk2p lqb2 lq2 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj2n lq2 lqb2 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj2p lq2 lqb2 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap2n abp2 lqb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap2p abp2 lqb2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan2n abn2 lq2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan2p abn2 lq2 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup2 sump abp2 cap_cmim w=5.11u l=5.11u
XCun2 sumn abn2 cap_cmim w=5.11u l=5.11u
XMb3n selb3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb3p selb3 sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3n sel3 ph1dd lq3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl3p sel3 ph1db lq3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3n selb3 ph1dd lqb3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm3p selb3 ph1db lqb3 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk3n lqb3 lq3 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk3p lqb3 lq3 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj3n lq3 lqb3 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj3p lq3 lqb3 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap3n abp3 lqb3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap3p abp3 lqb3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan3n abn3 lq3 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan3p abn3 lq3 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup3 sump abp3 cap_cmim w=5.11u l=5.11u
XCun3 sumn abn3 cap_cmim w=5.11u l=5.11u
XMb4n selb4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb4p selb4 sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4n sel4 ph1dd lq4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4p sel4 ph1db lq4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm4n selb4 ph1dd lqb4 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm4p selb4 ph1db lqb4 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk4n lqb4 lq4 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk4p lqb4 lq4 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj4n lq4 lqb4 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj4p lq4 lqb4 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap4n abp4 lqb4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap4p abp4 lqb4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan4n abn4 lq4 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan4p abn4 lq4 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup4 sump abp4 cap_cmim w=5.11u l=5.11u
XCun4 sumn abn4 cap_cmim w=5.11u l=5.11u
XMb5n selb5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb5p selb5 sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5n sel5 ph1dd lq5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl5p sel5 ph1db lq5 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm5n selb5 ph1dd lqb5 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm5p selb5 ph1db lqb5 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk5n lqb5 lq5 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk5p lqb5 lq5 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj5n lq5 lqb5 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj5p lq5 lqb5 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap5n abp5 lqb5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap5p abp5 lqb5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan5n abn5 lq5 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan5p abn5 lq5 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup5 sump abp5 cap_cmim w=5.11u l=5.11u
XCun5 sumn abn5 cap_cmim w=5.11u l=5.11u
XMb6n selb6 sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb6p selb6 sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl6n sel6 ph1dd lq6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl6p sel6 ph1db lq6 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm6n selb6 ph1dd lqb6 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm6p selb6 ph1db lqb6 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk6n lqb6 lq6 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk6p lqb6 lq6 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj6n lq6 lqb6 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj6p lq6 lqb6 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap6n abp6 lqb6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap6p abp6 lqb6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan6n abn6 lq6 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan6p abn6 lq6 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup6 sump abp6 cap_cmim w=5.11u l=5.11u
XCun6 sumn abn6 cap_cmim w=5.11u l=5.11u
XMb7n selb7 sel7 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb7p selb7 sel7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl7n sel7 ph1dd lq7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl7p sel7 ph1db lq7 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm7n selb7 ph1dd lqb7 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm7p selb7 ph1db lqb7 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk7n lqb7 lq7 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk7p lqb7 lq7 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj7n lq7 lqb7 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj7p lq7 lqb7 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap7n abp7 lqb7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap7p abp7 lqb7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan7n abn7 lq7 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan7p abn7 lq7 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup7 sump abp7 cap_cmim w=5.11u l=5.11u
XCun7 sumn abn7 cap_cmim w=5.11u l=5.11u
XMb8n selb8 sel8 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb8p selb8 sel8 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl8n sel8 ph1dd lq8 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl8p sel8 ph1db lq8 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm8n selb8 ph1dd lqb8 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm8p selb8 ph1db lqb8 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk8n lqb8 lq8 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk8p lqb8 lq8 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj8n lq8 lqb8 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj8p lq8 lqb8 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap8n abp8 lqb8 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap8p abp8 lqb8 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan8n abn8 lq8 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan8p abn8 lq8 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup8 sump abp8 cap_cmim w=5.11u l=5.11u
XCun8 sumn abn8 cap_cmim w=5.11u l=5.11u
XMb9n selb9 sel9 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb9p selb9 sel9 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl9n sel9 ph1dd lq9 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl9p sel9 ph1db lq9 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm9n selb9 ph1dd lqb9 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm9p selb9 ph1db lqb9 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk9n lqb9 lq9 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk9p lqb9 lq9 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj9n lq9 lqb9 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj9p lq9 lqb9 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap9n abp9 lqb9 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap9p abp9 lqb9 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan9n abn9 lq9 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan9p abn9 lq9 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup9 sump abp9 cap_cmim w=5.11u l=5.11u
XCun9 sumn abn9 cap_cmim w=5.11u l=5.11u
XMb10n selb10 sel10 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb10p selb10 sel10 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl10n sel10 ph1dd lq10 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl10p sel10 ph1db lq10 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm10n selb10 ph1dd lqb10 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm10p selb10 ph1db lqb10 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk10n lqb10 lq10 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk10p lqb10 lq10 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj10n lq10 lqb10 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj10p lq10 lqb10 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap10n abp10 lqb10 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap10p abp10 lqb10 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan10n abn10 lq10 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan10p abn10 lq10 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup10 sump abp10 cap_cmim w=5.11u l=5.11u
XCun10 sumn abn10 cap_cmim w=5.11u l=5.11u
XMb11n selb11 sel11 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb11p selb11 sel11 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl11n sel11 ph1dd lq11 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl11p sel11 ph1db lq11 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm11n selb11 ph1dd lqb11 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm11p selb11 ph1db lqb11 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk11n lqb11 lq11 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk11p lqb11 lq11 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj11n lq11 lqb11 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj11p lq11 lqb11 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap11n abp11 lqb11 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap11p abp11 lqb11 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan11n abn11 lq11 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan11p abn11 lq11 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup11 sump abp11 cap_cmim w=5.11u l=5.11u
XCun11 sumn abn11 cap_cmim w=5.11u l=5.11u
XMb12n selb12 sel12 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb12p selb12 sel12 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl12n sel12 ph1dd lq12 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl12p sel12 ph1db lq12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm12n selb12 ph1dd lqb12 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm12p selb12 ph1db lqb12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk12n lqb12 lq12 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk12p lqb12 lq12 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj12n lq12 lqb12 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj12p lq12 lqb12 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap12n abp12 lqb12 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap12p abp12 lqb12 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan12n abn12 lq12 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan12p abn12 lq12 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup12 sump abp12 cap_cmim w=5.11u l=5.11u
XCun12 sumn abn12 cap_cmim w=5.11u l=5.11u
XMb13n selb13 sel13 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb13p selb13 sel13 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl13n sel13 ph1dd lq13 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl13p sel13 ph1db lq13 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm13n selb13 ph1dd lqb13 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm13p selb13 ph1db lqb13 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk13n lqb13 lq13 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk13p lqb13 lq13 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj13n lq13 lqb13 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj13p lq13 lqb13 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap13n abp13 lqb13 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap13p abp13 lqb13 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan13n abn13 lq13 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan13p abn13 lq13 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup13 sump abp13 cap_cmim w=5.11u l=5.11u
XCun13 sumn abn13 cap_cmim w=5.11u l=5.11u
XMb14n selb14 sel14 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb14p selb14 sel14 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl14n sel14 ph1dd lq14 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl14p sel14 ph1db lq14 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm14n selb14 ph1dd lqb14 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm14p selb14 ph1db lqb14 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk14n lqb14 lq14 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk14p lqb14 lq14 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj14n lq14 lqb14 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj14p lq14 lqb14 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMap14n abp14 lqb14 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMap14p abp14 lqb14 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan14n abn14 lq14 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMan14p abn14 lq14 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCup14 sump abp14 cap_cmim w=5.11u l=5.11u
XCun14 sumn abn14 cap_cmim w=5.11u l=5.11u
XMb15n selb15 sel15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb15p selb15 sel15 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl15n sel15 ph1dd lq15 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl15p sel15 ph1db lq15 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm15n selb15 ph1dd lqb15 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMm15p selb15 ph1db lqb15 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMk15n lqb15 lq15 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMk15p lqb15 lq15 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj15n lq15 lqb15 vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMj15p lq15 lqb15 vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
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
XMwdpn cwbp wq vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u         $ 16 unit drivers, so the wrap moves with the array
XMwdpp cwbp wq vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMwdnn cwbn wqb vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMwdnp cwbn wqb vrefp vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* wrap level latch, open in phase 2 or on a carry in phase 1d
* In phase 1 the latch takes the new level on a carry and its own level otherwise, chosen
* ahead of ph1d. A carry then moves the plates one pass gate after the clock edge, as the array
* does, with no gate between ph1d and the latch.
XMwcn wcarb wcar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwcp wcarb wcar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwvn wlevb wlev vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwvp wlevb wlev vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwtn wlevt wlevb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwtp wlevt wlevb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwq2n wlevt ph2 wq vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ phase 2 has time, so small
XMwq2p wlevt ph2b wq vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqcn wlevt wcar wnx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqcp wlevt wcarb wnx vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqhn wq wcarb wnx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqhp wq wcar wnx vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqan wnx_i wnx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqap wnx_i wnx vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqbn wnx_d wnx_i vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ drives the latch through the pass gate
XMwqbp wnx_d wnx_i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMwq1n wnx_d ph1dd wq vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u          $ 60 fF of driver gate
XMwq1p wnx_d ph1db wq vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u        $ pmos doubled, a rising latch node was 200 ps late at ss_cold
XMwqb2n wlevb ph2 wqb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqb2p wlevb ph2b wqb vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbcn wlevb wcar wnxb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqbcp wlevb wcarb wnxb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqbhn wqb wcarb wnxb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqbhp wqb wcar wnxb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqban wnxb_i wnxb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqbap wnxb_i wnxb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqbbn wnxb_d wnxb_i vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbbp wnxb_d wnxb_i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMwqb1n wnxb_d ph1dd wqb vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMwqb1p wnxb_d ph1db wqb vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMwk1n wqb wq vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ weak keepers
XMwk1p wqb wq vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwk2n wq wqb vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwk2p wq wqb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
Cwcsm csm vss 3f
.ends int1_sc
