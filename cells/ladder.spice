.subckt ladder vrefp vrefn vcm sign tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vdd vss

* end drivers
* the top end sits at vrefp and the bottom end at vrefn while sign is low, and the two swap while it
* is high, so every threshold changes sign with the y bus. The two drivers of a state add 35 to 71 ohm
* over the corners. Each end's outer unit is 27 ohm short, about half of the drivers' mean, so the
* outer thresholds stay within about 0.5 mV of nominal at every corner.
XMTP top gtop vrefp vrefp sg13_lv_pmos w=120u l=0.13u ng=24 as=22.1p ad=20.4p ps=138.84u pd=128.16u   $ 29 ohm at tt, 36 at ss_cold, own well on vrefp
XMTN top gtop vrefn vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.52p ad=9.52p ps=60.76u pd=60.76u   $ 20 ohm at tt, 35 at ss_cold
XMBP bottom gbottom vrefp vrefp sg13_lv_pmos w=120u l=0.13u ng=24 as=22.1p ad=20.4p ps=138.84u pd=128.16u
XMBN bottom gbottom vrefn vss sg13_lv_nmos w=52u l=0.13u ng=13 as=9.52p ad=9.52p ps=60.76u pd=60.76u

* gate drive
* the bottom gate's first stage is an always-on transmission gate in place of an inverter, so both
* gates move together and the swap kicks little charge into vcm
XMI1N signb sign vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI1P signb sign vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMG1N signt vdd sign vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ same drive as the inverter beside it
XMG1P signt vss sign vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMI2N gtop signb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   $ 0.35 pF of driver gates in about 0.1 ns
XMI2P gtop signb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMI3N gbottom signt vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMI3P gbottom signt vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* string
* 4 x 3.86 um units: four times the first cut's area, with l stretched against the halved end
* resistance so that each unit stays at 268 ohm
XRP0 top rp1 vss rppd w=4u l=3.45u b=0   $ 241 ohm
XRP1 rp1 rp2 vss rppd w=4u l=3.86u b=0   $ about 0.42 % sigma a unit
XRP2 rp2 rp3 vss rppd w=4u l=3.86u b=0
XRP3 rp3 rp4 vss rppd w=4u l=3.86u b=0
XRP4 rp4 rp5 vss rppd w=4u l=3.86u b=0
XRP5 rp5 rp6 vss rppd w=4u l=3.86u b=0
XRP6 rp6 rp7 vss rppd w=4u l=3.86u b=0
XRP7 rp7 rp8 vss rppd w=4u l=3.86u b=0
* half segments are two units in parallel, so every ratio stays a ratio of units
XRPH0 rp8 tp7 vss rppd w=4u l=3.86u b=0
XRPH1 rp8 tp7 vss rppd w=4u l=3.86u b=0
XRT7 tp7 tp6 vss rppd w=4u l=3.86u b=0
XRT6 tp6 tp5 vss rppd w=4u l=3.86u b=0
XRT5 tp5 tp4 vss rppd w=4u l=3.86u b=0
XRT4 tp4 tp3 vss rppd w=4u l=3.86u b=0
XRT3 tp3 tp2 vss rppd w=4u l=3.86u b=0
XRT2 tp2 tp1 vss rppd w=4u l=3.86u b=0
XRT1 tp1 tp0 vss rppd w=4u l=3.86u b=0
* the centre unit is split at vcm. Any skew between the two ends, or uneven kickback from the
* preamp tails, moves the taps' common mode, which with only the ends driven decays in 2.6 ns, too
* slowly for phase 1. Tied at the centre it decays like the taps' differential mode, in about 0.5 ns.
* A centre tie off the references' mean moves both taps of a pair together, so the thresholds hold.
XRC0 tp0 vcm vss rppd w=4u l=3.86u b=0
XRC1 tp0 vcm vss rppd w=4u l=3.86u b=0
XRC2 vcm tn0 vss rppd w=4u l=3.86u b=0
XRC3 vcm tn0 vss rppd w=4u l=3.86u b=0
XRB1 tn0 tn1 vss rppd w=4u l=3.86u b=0
XRB2 tn1 tn2 vss rppd w=4u l=3.86u b=0
XRB3 tn2 tn3 vss rppd w=4u l=3.86u b=0
XRB4 tn3 tn4 vss rppd w=4u l=3.86u b=0
XRB5 tn4 tn5 vss rppd w=4u l=3.86u b=0
XRB6 tn5 tn6 vss rppd w=4u l=3.86u b=0
XRB7 tn6 tn7 vss rppd w=4u l=3.86u b=0
XRNH0 tn7 rn8 vss rppd w=4u l=3.86u b=0
XRNH1 tn7 rn8 vss rppd w=4u l=3.86u b=0
XRN7 rn8 rn7 vss rppd w=4u l=3.86u b=0
XRN6 rn7 rn6 vss rppd w=4u l=3.86u b=0
XRN5 rn6 rn5 vss rppd w=4u l=3.86u b=0
XRN4 rn5 rn4 vss rppd w=4u l=3.86u b=0
XRN3 rn4 rn3 vss rppd w=4u l=3.86u b=0
XRN2 rn3 rn2 vss rppd w=4u l=3.86u b=0
XRN1 rn2 rn1 vss rppd w=4u l=3.86u b=0
XRN0 rn1 bottom vss rppd w=4u l=3.45u b=0

* wire
CWP0 tp0 vss 4f
CWP1 tp1 vss 4f
CWP2 tp2 vss 4f
CWP3 tp3 vss 4f
CWP4 tp4 vss 4f
CWP5 tp5 vss 4f
CWP6 tp6 vss 4f
CWP7 tp7 vss 4f
CWN0 tn0 vss 4f
CWN1 tn1 vss 4f
CWN2 tn2 vss 4f
CWN3 tn3 vss 4f
CWN4 tn4 vss 4f
CWN5 tn5 vss 4f
CWN6 tn6 vss 4f
CWN7 tn7 vss 4f
CWT top vss 10f
CWB bottom vss 10f
CWGT gtop vss 5f
CWGB gbottom vss 5f
.ends
