.subckt comparator inp inn refp refn lat equaliseb q vbpre vdd vss

* preamp pairs
* each pair sets one input against its own tap, so near a decision both pairs sit
* close to balance and no pair needs a linear range of the full threshold
XM1 outn inp tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u   $ 1.2 mV sigma each, 55 fF at each input
XM2 outp refp tail1 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XM3 outp inn tail2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XM4 outn refn tail2 vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u

* tails
XMT1 tail1 vbpre vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u   $ 30 uA, 1.5 times the bias diode
XMT2 tail2 vbpre vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u

* loads
* the pmos sources carry five sixths of the current, so the resistors set the gain while dropping
* little, which keeps the latch inputs high at 1.08 V. 20 kohm rather than 40 lowers the gain and
* halves the outputs' recovery after a swap, which the taps follow (0.14 against 0.012 mV at ss_cold).
XMB vbp vbpre vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 5 uA
XMPB vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ one fifth of a load
XMP1 outp vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u   $ 25 uA
XMP2 outn vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
XRL1 vdd outp vss rppd w=0.5u l=38.5u b=0   $ 20 kohm
XRL2 vdd outn vss rppd w=0.5u l=38.5u b=0

* equaliser
* shorts the preamp outputs while the ladder and the bus swap, so that the outputs do not swing
* through the old decision and the input devices draw little gate charge from the taps
XMEQ outp equaliseb outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ about 1.5 kohm near vdd, against the 20 kohm loads

* strongarm latch
XML tailx lat vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ decision in 0.7 ns at ss_cold
XMI1 p1 outp tailx vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u   $ 4.4 mV sigma each, about 1.5 mV at the input
XMI2 p2 outn tailx vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMN1 xa xb p1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ small, for little load on xa and xb
XMN2 xb xa p2 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3 xa xb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 xb xa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset
XMR1 xa lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ the reset has a whole phase
XMR2 xb lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 p1 lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 p2 lat vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* the set-reset latch loads each side by its state, which gives hysteresis, so both
* latch outputs see an identical inverter that is in the same state at every decision
XMA1 sa xa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ about 3 fF on xa
XMA2 sa xa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 sb xb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 sb xb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sr latch
XMS1 n1 sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ stacked, twice the nmos
XMS2 q qb n1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS3 q sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 q qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 n2 sa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS6 qb q n2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS7 qb sa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 qb q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire
CW1 outp vss 2f
CW2 outn vss 2f
CW3 xa vss 1f
CW4 xb vss 1f
.ends
