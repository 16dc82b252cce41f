.subckt ladder vrefp vrefn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 vss

* top end
XRP0 vrefp rp1 vss rppd w=2u l=1.8u b=0   $ 270 ohm unit, 42 uW in the string, kickback gone within 3 ns
XRP1 rp1 rp2 vss rppd w=2u l=1.8u b=0
XRP2 rp2 rp3 vss rppd w=2u l=1.8u b=0
XRP3 rp3 rp4 vss rppd w=2u l=1.8u b=0
XRP4 rp4 rp5 vss rppd w=2u l=1.8u b=0
XRP5 rp5 rp6 vss rppd w=2u l=1.8u b=0
XRP6 rp6 rp7 vss rppd w=2u l=1.8u b=0
XRP7 rp7 rp8 vss rppd w=2u l=1.8u b=0
* half segments are two units in parallel, so every ratio stays a ratio of units
XRPH0 rp8 tp7 vss rppd w=2u l=1.8u b=0
XRPH1 rp8 tp7 vss rppd w=2u l=1.8u b=0

* taps
XRT7 tp7 tp6 vss rppd w=2u l=1.8u b=0
XRT6 tp6 tp5 vss rppd w=2u l=1.8u b=0
XRT5 tp5 tp4 vss rppd w=2u l=1.8u b=0
XRT4 tp4 tp3 vss rppd w=2u l=1.8u b=0
XRT3 tp3 tp2 vss rppd w=2u l=1.8u b=0
XRT2 tp2 tp1 vss rppd w=2u l=1.8u b=0
XRT1 tp1 tp0 vss rppd w=2u l=1.8u b=0
XRC tp0 tn0 vss rppd w=2u l=1.8u b=0
XRB1 tn0 tn1 vss rppd w=2u l=1.8u b=0
XRB2 tn1 tn2 vss rppd w=2u l=1.8u b=0
XRB3 tn2 tn3 vss rppd w=2u l=1.8u b=0
XRB4 tn3 tn4 vss rppd w=2u l=1.8u b=0
XRB5 tn4 tn5 vss rppd w=2u l=1.8u b=0
XRB6 tn5 tn6 vss rppd w=2u l=1.8u b=0
XRB7 tn6 tn7 vss rppd w=2u l=1.8u b=0

* bottom end
XRNH0 tn7 rn8 vss rppd w=2u l=1.8u b=0
XRNH1 tn7 rn8 vss rppd w=2u l=1.8u b=0
XRN7 rn8 rn7 vss rppd w=2u l=1.8u b=0
XRN6 rn7 rn6 vss rppd w=2u l=1.8u b=0
XRN5 rn6 rn5 vss rppd w=2u l=1.8u b=0
XRN4 rn5 rn4 vss rppd w=2u l=1.8u b=0
XRN3 rn4 rn3 vss rppd w=2u l=1.8u b=0
XRN2 rn3 rn2 vss rppd w=2u l=1.8u b=0
XRN1 rn2 rn1 vss rppd w=2u l=1.8u b=0
XRN0 rn1 vrefn vss rppd w=2u l=1.8u b=0

* wire
CWP0 tp0 vss 3f
CWP1 tp1 vss 3f
CWP2 tp2 vss 3f
CWP3 tp3 vss 3f
CWP4 tp4 vss 3f
CWP5 tp5 vss 3f
CWP6 tp6 vss 3f
CWP7 tp7 vss 3f
CWN0 tn0 vss 3f
CWN1 tn1 vss 3f
CWN2 tn2 vss 3f
CWN3 tn3 vss 3f
CWN4 tn4 vss 3f
CWN5 tn5 vss 3f
CWN6 tn6 vss 3f
CWN7 tn7 vss 3f
.ends
