.subckt int1_sc vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wlev wcar trim0 trim1 trim2 trim3 trim4 vdd vss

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

* unit array, top plates fixed on the summing nodes; each unit's latch and drivers are one slice
Xs0 sel0 ph1dd ph1db abp0 abn0 vrefp vrefn vdd vss int1_slice
XCup0 sump abp0 cap_cmim w=5.11u l=5.11u                                                               $ cu 40 fF, sigma about 0.19 %
XCun0 sumn abn0 cap_cmim w=5.11u l=5.11u
Xs1 sel1 ph1dd ph1db abp1 abn1 vrefp vrefn vdd vss int1_slice
XCup1 sump abp1 cap_cmim w=5.11u l=5.11u
XCun1 sumn abn1 cap_cmim w=5.11u l=5.11u
Xs2 sel2 ph1dd ph1db abp2 abn2 vrefp vrefn vdd vss int1_slice
XCup2 sump abp2 cap_cmim w=5.11u l=5.11u
XCun2 sumn abn2 cap_cmim w=5.11u l=5.11u
Xs3 sel3 ph1dd ph1db abp3 abn3 vrefp vrefn vdd vss int1_slice
XCup3 sump abp3 cap_cmim w=5.11u l=5.11u
XCun3 sumn abn3 cap_cmim w=5.11u l=5.11u
Xs4 sel4 ph1dd ph1db abp4 abn4 vrefp vrefn vdd vss int1_slice
XCup4 sump abp4 cap_cmim w=5.11u l=5.11u
XCun4 sumn abn4 cap_cmim w=5.11u l=5.11u
Xs5 sel5 ph1dd ph1db abp5 abn5 vrefp vrefn vdd vss int1_slice
XCup5 sump abp5 cap_cmim w=5.11u l=5.11u
XCun5 sumn abn5 cap_cmim w=5.11u l=5.11u
Xs6 sel6 ph1dd ph1db abp6 abn6 vrefp vrefn vdd vss int1_slice
XCup6 sump abp6 cap_cmim w=5.11u l=5.11u
XCun6 sumn abn6 cap_cmim w=5.11u l=5.11u
Xs7 sel7 ph1dd ph1db abp7 abn7 vrefp vrefn vdd vss int1_slice
XCup7 sump abp7 cap_cmim w=5.11u l=5.11u
XCun7 sumn abn7 cap_cmim w=5.11u l=5.11u
Xs8 sel8 ph1dd ph1db abp8 abn8 vrefp vrefn vdd vss int1_slice
XCup8 sump abp8 cap_cmim w=5.11u l=5.11u
XCun8 sumn abn8 cap_cmim w=5.11u l=5.11u
Xs9 sel9 ph1dd ph1db abp9 abn9 vrefp vrefn vdd vss int1_slice
XCup9 sump abp9 cap_cmim w=5.11u l=5.11u
XCun9 sumn abn9 cap_cmim w=5.11u l=5.11u
Xs10 sel10 ph1dd ph1db abp10 abn10 vrefp vrefn vdd vss int1_slice
XCup10 sump abp10 cap_cmim w=5.11u l=5.11u
XCun10 sumn abn10 cap_cmim w=5.11u l=5.11u
Xs11 sel11 ph1dd ph1db abp11 abn11 vrefp vrefn vdd vss int1_slice
XCup11 sump abp11 cap_cmim w=5.11u l=5.11u
XCun11 sumn abn11 cap_cmim w=5.11u l=5.11u
Xs12 sel12 ph1dd ph1db abp12 abn12 vrefp vrefn vdd vss int1_slice
XCup12 sump abp12 cap_cmim w=5.11u l=5.11u
XCun12 sumn abn12 cap_cmim w=5.11u l=5.11u
Xs13 sel13 ph1dd ph1db abp13 abn13 vrefp vrefn vdd vss int1_slice
XCup13 sump abp13 cap_cmim w=5.11u l=5.11u
XCun13 sumn abn13 cap_cmim w=5.11u l=5.11u
Xs14 sel14 ph1dd ph1db abp14 abn14 vrefp vrefn vdd vss int1_slice
XCup14 sump abp14 cap_cmim w=5.11u l=5.11u
XCun14 sumn abn14 cap_cmim w=5.11u l=5.11u
Xs15 sel15 ph1dd ph1db abp15 abn15 vrefp vrefn vdd vss int1_slice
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
XCwp15 cwtp cwbp cap_cmim w=5.11u l=5.025u                                                             $ short, for the group's wiring and the carry cycles' own charge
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
XCwn15 cwtn cwbn cap_cmim w=5.11u l=5.025u
XMwtip cwtp ph2e vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u     $ 4 um left a phase 2 wrap move 60 mV short 3.5 ns in, at ss_cold
XMwtin cwtn ph2e vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMwtsp cwtp ph1 sump vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwtsn cwtn ph1 sumn vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMwdpn cwbp wq vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u         $ 16 unit drivers, so the wrap moves with the array
XMwdpp cwbp wq vrefp vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u     $ four times the nmos, so the plate is about as stiff at vrefp as at vrefn when ph1 opens
XMwdnn cwbn wqb vrefn vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMwdnp cwbn wqb vrefp vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* wrap level latch, open in phase 2 or on a carry in phase 1d
* In phase 1 the latch takes the new level on a carry and its own level otherwise, chosen
* ahead of ph1d. A carry then moves the plates one pass gate after the clock edge, as the array
* does, with no gate between ph1d and the latch. The carry path (wlev and wcar to wnx_d) is sized
* up: with the drawn wiring at 1x it settled 0.3 ns after ph1dd at ss_cold and let the wrap plates
* trail the array.
XMwcn wcarb wcar vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwcp wcarb wcar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwvn wlevb wlev vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwvp wlevb wlev vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwtn wlevt wlevb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwtp wlevt wlevb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwq2n wlevt ph2 wq vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                  $ phase 2 has time, so small
XMwq2p wlevt ph2b wq vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqcn wlevt wcar wnx vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqcp wlevt wcarb wnx vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqhn wq wcarb wnx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqhp wq wcar wnx vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqan wnx_i wnx vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqap wnx_i wnx vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbn wnx_d wnx_i vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u               $ drives the latch through the pass gate
XMwqbp wnx_d wnx_i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMwq1n wnx_d ph1dd wq vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u          $ 60 fF of driver gate
XMwq1p wnx_d ph1db wq vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u        $ pmos doubled, a rising latch node was 200 ps late at ss_cold
XMwqb2n wlevb ph2 wqb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqb2p wlevb ph2b wqb vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbcn wlevb wcar wnxb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqbcp wlevb wcarb wnxb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqbhn wqb wcarb wnxb vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMwqbhp wqb wcar wnxb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMwqban wnxb_i wnxb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwqbap wnxb_i wnxb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbbn wnxb_d wnxb_i vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwqbbp wnxb_d wnxb_i vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMwqb1n wnxb_d ph1dd wqb vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMwqb1p wnxb_d ph1db wqb vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMwk1n wqb wq vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ weak keepers
XMwk1p wqb wq vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwk2n wq wqb vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMwk2p wq wqb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wrap trim
* A 1.35 um cmim on each wrap top plate follows its wrap group between the ladder's middle and a
* tap, so every carry brings a signed fraction of a unit more. trim4 is the sign and trim3 to trim0
* the magnitude in binary: 00000 (and 10000) is zero, where the tap is the middle itself and the
* plates do not move, and each step adds about 0.0024 unit to Cw while trim4 is low and takes it
* away while trim4 is high, 0.034 to 0.038 unit at the ends. The code is static, from a register
* outside the cell.
XCtp cwtp ctbp cap_cmim w=1.35u l=1.35u                                                               $ 3.3 fF with its wiring, 0.0024 unit on an 18 mV step
XCtn cwtn ctbn cap_cmim w=1.35u l=1.35u
* trim plates at the middle while their wrap plates are at vrefn, at the tap while at vrefp
XMtpmn ctbp wq tmid vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 15 kohm at the middle of the rail at ss_cold against 60 fF of plate and wiring; at 0.13 um the plate settled too late
XMtpmp ctbp wqb tmid vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtptn ctbp wqb ttap vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtptp ctbp wq ttap vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtnmn ctbn wqb tmid vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtnmp ctbn wq tmid vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtntn ctbn wq ttap vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtntp ctbn wqb ttap vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* code inverses
XMti0n tb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ static, so the smallest
XMti0p tb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMti1n tb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMti1p tb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMti2n tb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMti2p tb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMti3n tb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMti3p tb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMti4n tb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMti4p tb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ladder ends from the references, swapped by the sign: end a at vrefp while trim4 is low
XMtan tra trim4 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ 0.4 to 1.3 kohm against the 33 to 40 kohm ladder over the corners
XMtap tra trim4 vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtbn trb tb4 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtbp trb tb4 vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* ladder: two long units from end b to the middle, sixteen short ones from the middle to end a
XRtb0 trb tbm vss rppd w=0.5u l=18u b=0                                                               $ the two as long as the sixteen short units with their heads
XRtb1 tbm tmid vss rppd w=0.5u l=18u b=0
XRt0 tmid tr1 vss rppd w=0.5u l=2u b=0                                                                  $ 1.17 kohm, 17.7 to 18.2 mV a step over the corners
XRt1 tr1 tr2 vss rppd w=0.5u l=2u b=0
XRt2 tr2 tr3 vss rppd w=0.5u l=2u b=0
XRt3 tr3 tr4 vss rppd w=0.5u l=2u b=0
XRt4 tr4 tr5 vss rppd w=0.5u l=2u b=0
XRt5 tr5 tr6 vss rppd w=0.5u l=2u b=0
XRt6 tr6 tr7 vss rppd w=0.5u l=2u b=0
XRt7 tr7 tr8 vss rppd w=0.5u l=2u b=0
XRt8 tr8 tr9 vss rppd w=0.5u l=2u b=0
XRt9 tr9 tr10 vss rppd w=0.5u l=2u b=0
XRt10 tr10 tr11 vss rppd w=0.5u l=2u b=0
XRt11 tr11 tr12 vss rppd w=0.5u l=2u b=0
XRt12 tr12 tr13 vss rppd w=0.5u l=2u b=0
XRt13 tr13 tr14 vss rppd w=0.5u l=2u b=0
XRt14 tr14 tr15 vss rppd w=0.5u l=2u b=0
XRt15 tr15 tra vss rppd w=0.5u l=2u b=0
* tap mux, a tree of transmission gates; long channels, since the taps sit near the middle of the rail
XMtm00an tm0_0 tb0 tmid vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ 2 kohm at the middle of the rail at ss_cold; narrower, the plate switches' kick on the tap lasted into the carry's end. One finger each, since the extraction makes every finger a transistor
XMtm00ap tm0_0 trim0 tmid vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm00bn tm0_0 trim0 tr1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm00bp tm0_0 tb0 tr1 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm01an tm0_1 tb0 tr2 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm01ap tm0_1 trim0 tr2 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm01bn tm0_1 trim0 tr3 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm01bp tm0_1 tb0 tr3 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm02an tm0_2 tb0 tr4 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm02ap tm0_2 trim0 tr4 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm02bn tm0_2 trim0 tr5 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm02bp tm0_2 tb0 tr5 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm03an tm0_3 tb0 tr6 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm03ap tm0_3 trim0 tr6 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm03bn tm0_3 trim0 tr7 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm03bp tm0_3 tb0 tr7 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm04an tm0_4 tb0 tr8 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm04ap tm0_4 trim0 tr8 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm04bn tm0_4 trim0 tr9 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm04bp tm0_4 tb0 tr9 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm05an tm0_5 tb0 tr10 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm05ap tm0_5 trim0 tr10 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm05bn tm0_5 trim0 tr11 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm05bp tm0_5 tb0 tr11 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm06an tm0_6 tb0 tr12 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm06ap tm0_6 trim0 tr12 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm06bn tm0_6 trim0 tr13 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm06bp tm0_6 tb0 tr13 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm07an tm0_7 tb0 tr14 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm07ap tm0_7 trim0 tr14 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm07bn tm0_7 trim0 tr15 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm07bp tm0_7 tb0 tr15 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm10an tm1_0 tb1 tm0_0 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm10ap tm1_0 trim1 tm0_0 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm10bn tm1_0 trim1 tm0_1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm10bp tm1_0 tb1 tm0_1 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm11an tm1_1 tb1 tm0_2 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm11ap tm1_1 trim1 tm0_2 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm11bn tm1_1 trim1 tm0_3 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm11bp tm1_1 tb1 tm0_3 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm12an tm1_2 tb1 tm0_4 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm12ap tm1_2 trim1 tm0_4 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm12bn tm1_2 trim1 tm0_5 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm12bp tm1_2 tb1 tm0_5 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm13an tm1_3 tb1 tm0_6 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm13ap tm1_3 trim1 tm0_6 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm13bn tm1_3 trim1 tm0_7 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm13bp tm1_3 tb1 tm0_7 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm20an tm2_0 tb2 tm1_0 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm20ap tm2_0 trim2 tm1_0 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm20bn tm2_0 trim2 tm1_1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm20bp tm2_0 tb2 tm1_1 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm21an tm2_1 tb2 tm1_2 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm21ap tm2_1 trim2 tm1_2 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm21bn tm2_1 trim2 tm1_3 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm21bp tm2_1 tb2 tm1_3 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm30an ttap tb3 tm2_0 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm30ap ttap trim3 tm2_0 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMtm30bn ttap trim3 tm2_1 vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtm30bp ttap tb3 tm2_1 vdd sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u

.ends int1_sc

* One unit's slice: the latch that holds its selection through phase 1 and the drivers of its
* positive and negative bottom plates. Both sides of the latch are written through their own
* pass gate, so the positive and negative plates move together.
.subckt int1_slice sel ph1dd ph1db abp abn vrefp vrefn vdd vss
XMbn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ complement for the second pass gate, settles before ph1d
XMbp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMln sel ph1dd lq vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlp sel ph1db lq vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMmn selb ph1dd lqb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMmp selb ph1db lqb vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMkn lqb lq vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ weak keepers, overdriven by the pass gates
XMkp lqb lq vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMjn lq lqb vss vss sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMjp lq lqb vdd vdd sg13_lv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMapn abp lqb vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ only 0.3 V of overdrive from vrefp at ss_hot
XMapp abp lqb vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMann abn lq vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XManp abn lq vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends int1_slice
