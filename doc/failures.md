# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design now carries.

## OTA

**Low gain of the plain folded cascode.** The first cut gave 38 to 41 dB. The lv devices reach a gm/gds of only about 17 with 0.3 V across them, and the folding node sits near 1.3 kOhm. One-transistor NMOS gain boosters on the folding cascodes brought the gain to 60.6 dB at tt.

**Outputs railed.** The outputs stuck near 0.2 V or near vdd, because the fixed currents of the bias cell and the OTA were mismatched by about 10 %. The finger widths differed, and the tail has a larger drain-source voltage. Equal finger widths and a CMFB share of the sink current fixed it.

**CM loop unstable at ss_cold.** Short, narrow sense devices left the triode region when the threshold rose, and formed a high-gain node with a pole near 50 MHz (phase margin of -34 degrees). Sense devices of 1 um length and feed-forward capacitors across the sense gates fixed it.

**Loop gain read at the wrong place.** Injecting at the OTA input was loaded by the input capacitance above about 1 GHz, so the loop gain read there was wrong. The bench now takes the loop gain as beta times A, with beta read at 1 MHz.

**CM break gave no answer at ff_cold.** A 1 kH inductor and 1 F capacitor broke the CM loop badly at the fast corner. The sense gates are now driven from a source that rides on a low-passed copy of the output.

**Output common mode off by 0.1 V, and a slow CM loop.** The first CMFB steered only 40 % of the sink current through a low-gain comparison branch, so the output common mode sat at 0.645 V at tt and 0.74 V at ff_cold and settled over about 30 ns. In the wrap testbench a carry kick then clipped the outputs, the common mode jumped to 0.85 V and the differential gain collapsed, which left 0.8 unit of charge error. Triode sense devices in the sources of the folding sinks, set by a local replica whose triode device sits on vcm, now hold the common mode within 12 mV of vcm at every corner with a CM crossover above the differential one.

**Slow recovery of the gain boosters.** Once the output clipped, the 20 uA booster pulled its cascode gate to 0 V and took several ns to return. 160 uA boosters cut the wrap error from 1.36 to 0.24 unit on a shortened run.

**All of the sink current through the triode devices.** vcm is only about 0.1 V above the NMOS threshold at ss_cold, so the sense devices saturated and the gain fell to 27 to 34 dB. The sinks are split into a steered part on the sense node and a fixed part.

**Replica error of 12 %.** The replica's sinks ran at another drain voltage and finger width than the main sinks, which subthreshold operation amplifies into a 40 mV common-mode error at ss_cold. The replica now copies the cascode and booster, and the finger widths match.

**CM phase margin of 13 to 42 degrees at ss_cold.** Above about 50 MHz the sink gates followed the sense node through their gate-source capacitance. Small feed-forward capacitors from the sense gates to the sink gates restored 57 to 69 degrees.

**More branch current did not speed the loop.** Raising the output branches from 0.44 to 0.62 mA, with the sinks to
match, left the spread of the codes at ss_hot unchanged (standard deviation 2.88 over 40 cycles) and slowed OTA1 from
a time constant of 0.80 to 0.90 ns through the added drain capacitance, because the integrators settle linearly at
ss_hot rather than slew. The current was moved from the branches to the tail instead (1.6 mA tail, 0.31 mA
branches), for 8 % more gm and 3 % less supply current.

**Replica off after the current shift.** With the branches cut and the tail raised, the output common mode fell to
0.531 V at tt, because the replica's tail no longer matched the sinks. The replica tail was trimmed from 22 to
20.2 um, which gives 0.537 to 0.567 V over the four corners.

## First integrator

**Array step ahead of Cs and the wrap capacitor.** The array's units followed sel one selector delay after clks, about 0.3 ns before ph1d at tt and 0.7 ns at ss_hot, while Cs and the wrap capacitor moved on ph1d. In a carry cycle OTA1 took an 8-unit kick for that time, clipped, and left 0.5 unit (tt) to 2.1 units (ss_hot) of charge error in the wrap testbench. Each unit's level is now latched on ph1d, so the array steps with the other two charges.

**Slow wrap plate.** The wrap capacitor's reference inverter had a quarter of the drive of its 16 units, and its gate hung on the latch's pass gate, so the plate took about 3 ns to cross at ss_hot, where the PMOS sees only 0.3 V of overdrive from vrefp. The wrap driver is now 16 unit drivers wide behind two buffers, the latch pass gates are wider, and the Cs short waits one gate delay for the array and wrap edges. The carry-cycle error at ss_hot fell to 0.17 unit on a shortened run.

**Wrap charge read before phase 1 ended.** The wrap testbench first read x1 6.5 ns after the clock edge, which at the slow corners lies before phase 1 ends, so settling still under way showed as charge error of alternating sign (0.34 unit at ss_hot). x1 is now read in phase 2, where OTA1 holds it, and the same run gives 0.07 unit.

**Cs's charge behind the array's at the slow corners.** Cs's bottom plates were shorted by a mid-rail
transmission gate of 1.1 kOhm at ss_cold, so its charge landed up to 0.5 ns after ph1d, behind the array, and OTA1
briefly integrated the whole code (x1 peaks of 0.56 to 0.58 V in the wrap testbench at the slow corners). Two
bootstrapped switches in series, about 60 Ohm each, now short the plates.

**Faster Cs alone made the carry cycles worse.** With the fast short, the wrap plate still moved three gates after
ph1d, and the carry peaks at ss_cold rose from 0.48 to 0.56 V. The carry enable was taken out of the clock path: a mux
ahead of ph1d chooses the new level on a carry and the held level otherwise, and a single pass gate on the delayed
phase writes the latch. Gating the pass gates with ph1d and wcar in series had left a rising latch node 980 ps late.

**Array units kicked OTA1 even at a constant code.** The PDWA pointers move every cycle, so about seven units rise and
seven fall at any code. A rising latch node was 150 to 250 ps late, because the NMOS half of its pass gate stops at
ph1d less a threshold, and the positive plate sat one weak inverter behind the negative one, so x1 kicked 0.24 V in
cycles of code 0 at ss_hot. Each unit now writes both latch nodes through its own pass gate, every pass gate takes its
PMOS half on ph1db and its NMOS half one fast stage later on ph1dd, and each plate driver sits one stage after its
latch node.

**Summing nodes pulled low by the bootstrapped short.** The short's channel charge lowered the Cs bottom-plate common
mode by about 55 mV and the summing nodes by 27 mV at ff_cold, which raised the charge error there from 0.019 to
0.022 unit. A 50 fF capacitor from ph1dd to each bottom plate gives the charge back. It scales with the supply, and at
ss_cold it raised the peak to 0.44 V until the wrap latch's PMOS pass devices and drivers were doubled, because a
rising latch node was 200 ps late there.

## Layout of the first integrator

**Selection lines weighted their units.** In the first drawing of int1_sc, the Metal3 riser of sel12 ran beside a
sumn drop of a top-plate switch for its whole length and coupled 1.43 fF into the summing node; sel3 and sel4 coupled
0.4 fF into sump. A selection line swings 1.2 V early in phase 1, so unit 12 came out about 4 % light. Drops of a
switched-capacitor node (sump, sumn, cstp, cstn, cwtp, cwtn, csm) now keep one slot clear of every riser that passes
through the rows, which leaves 0.26 to 0.52 fF.

**Side wires coupled the sampled input into the wrap plate.** The Cs, Cf1 and wrap wires left the core on pins 1.1 um
apart, and their first fan-out runs were 0.5 um apart. csbp, which follows the input, coupled 5 to 8 fF into cwtp.
The pins are now ordered vss, cwtp, sump, cstp, outp, csbp and cwbp from the edge, and the runs fan out 1.5 um apart
to lanes 3 um apart, which leaves 1.7 fF.

**Wrap group larger than sixteen units.** Each wrap column's bottom plates were first joined by a Metal5 strip under
the TopMetal1 strip of the top plates, and the wrap drivers sat beside the wrap top-plate switch in the core. The group
then carried 16.8 fF of plate-to-plate wiring against about 10 fF for sixteen array units, and each carry moved
0.17 unit too much at tt. The plates are now joined at their edges, clear of the top-plate strip, and the drivers sit
beside the output reset, which brought the carry error to 0.04 unit.

**Wrap group still 0.04 unit large.** The real-number model showed that a carry-cycle error of 0.045 unit, which
acts as a wrap capacitor 0.3 % too large, leaves a residue that limits NS-DEM's SFDR to about 75 dBc (hand-set
parameter file, 90 uV of input noise, 2^20 cycles). The model testbench then measured the drawn wrap group at 1.0020
times the array's sixteen units at tt (small-signal, on the extraction), and its sample 2 at tt read 79.4 dBc, which
rose to 84.0 dBc with the wrap group set equal to the array. One unit of each wrap group, the top unit of one column,
is now drawn short, in the schematic too. At 4.90 um the group came out 0.9995 times the array; at 5.00 um it is
1.0007, and the plain model run at tt reads 92.5 dBc (`signoff sim signoff/dsm.toml model --corner tt --samples 0`).
This note first said that with the carry cycles' own -0.0096 unit (the twin-cycle transient at tt) the group gave
16.00 units. That is withdrawn: both figures were read against the array's small-signal units, and against the
step of the array's own sixteen units in the transient the group is about 0.03 unit large (Model testbench, Net
wrap error read against the small-signal array). The cell's own
testbench, which measures against one unit's step, reads a carry error of 0.020 to 0.026 unit over the corners
(0.042 to 0.047 before). DRC, LVS and the int1_sc configuration pass with it.

**OTA1 peak in the wrap sequence past its range on the extraction.** The first CI run with the drawn first
integrator (commit 8aaf339) ended SIGNOFF FAIL on one goal: OTA1 reached 0.51 V in the wrap sequence at ss_cold and
ff_cold against 0.46 V. The drawn wiring held the wrap plates behind the array's. ph1dd came 0.14 ns later with its
230 fF of wiring, but the carry path was the laggard. wlev and wcar change 0.4 ns after ph1, and through the mux and
two inverters wnx_d settled 0.3 ns after ph1dd had opened the latch, so the wrap bottom plates moved about 0.6 ns
after the schematic's and 0.1 to 0.3 ns after the array's (`signoff sim signoff/dsm.toml wrap --corner ss_cold`
with the phases saved). The wrap drivers were also at the row's ends, 60 fF of wiring away from the latch on wq and
wqb. The drivers now sit beside the latch, and the carry path is sized up twofold. OTA1's peak is 0.26 to 0.32 V at
the four corners.

**OTA testbench in the wrong operating point at ff_cold.** With the extracted OTA, gmin and source stepping failed at
ff_cold, and the transient fallback left the common-mode copy of the OTA with its outputs at vdd and its cascodes
off, so ota1's loop gain never crossed one. The testbenches now set the output, folding and booster nodes of each copy
near their working values before the operating point.

**Ideal elements in a drawn cell's schematic.** The estimated wire capacitors of ota, int1_sc and bootsw are ideal
elements, which LVS refuses. They were removed, because the extraction now gives these wires, and the wires between
int1_sc and the OTA, which neither cell draws, are estimated in levels/int1.spice instead.

**Dummies that LVS kept.** Dummy input devices with their gates on vdd were counted as devices. Their gates, sources,
drains and bulks are now all on the tail, and LVS drops them as shorted dummies.

**Well spacing.** NWell islands of different nets must be 1.8 um apart (NW.b1), not the 0.62 um of wells of one
net. The islands of the input pair, the replica's input device and the bootstrapped switches keep 2 um.

**OTA's NMOS row out of a substrate tie's reach.** The OTA's NMOS row had one substrate tie, below it. The 20 um
fingers of XM28, XM12 and XM13 end 21.55 um from that tie, so their upper 1.55 um broke the kit's latch-up rule
LU.b (every part of an N+ active area outside an NWell within 20 um of a substrate tie). The kit's KLayout deck
passed the drawing, because it flags only an active area that lies wholly out of reach. A second substrate tie now
runs along the top of the row, and `layout/latchup.py` checks each part of every active area of both cells
(tests/test_latchup.py, with a planted fault that leaves the upper tie out). The OTA's size and gain stayed the same
and its extracted wiring grew from 976.7 to 977.9 fF, nearly all of it to vss (`signoff run signoff/ota.toml` on
the drawing without and with the upper tie: 12,537 um2 and 60.2 to 67.1 dB both times).

**Carry cycles short against the trimmed wrap group.** With the unit trimmed to 5.00 um the group came out 1.0005 to
1.0009 times the array, while the carry cycles brought 0.010 to 0.016 unit too little. Both enter the loop as one
wrap error, and their net was +0.0018, -0.0011, -0.0038 and -0.0010 unit at tt, ss_hot, ss_cold and ff_cold (plain
runs of the model testbench at 201b4ac), so ss_cold missed the goal of 0.003 unit. A copy of the twin-cycle
transient that reads the charge at several instants of each carry cycle and of its twin (benches/wrap_probe.py, on
the extraction) showed three parts. About 0.005 unit came in phase 1 at every corner from the extracted coupling of
each side's wrap bottom plate into the other side's top plate and summing node, and it fell to 0.002 unit with
those capacitors cut from the copy. At ss_cold 0.007 unit came in phase 2 of the twin cycles, where the wrap plates
follow the new level. The 4 um switch that resets the wrap top plate to vcmi has little overdrive at ss_cold, and
the top plate was still 60 mV off 3.5 ns into phase 2. Three times that switch on the copy removed this part. At
ff_cold 0.010 unit came as ph1 opened. The top-plate switch's channel charge divides between the summing node and
the wrap plate, whose bottom is held by the driver's nmos from vrefn in one state and by its weaker pmos from vrefp
in the other, so the division followed the wrap level. Twice the pmos on the copy halved this part.

The reset switches of the wrap top plates are now 12 um wide and the wrap drivers' pmos 64 um, in the schematic and
the drawing. On the drawn cell the part at ph1's fall is then 0.001 unit at ff_cold, and the carry cycles brought
0.0052, 0.0045, 0.0049 and 0.0070 unit too little. With the trimmed unit redrawn 4.97 um long the net wrap error
came to +0.0005, -0.0018, -0.0021 and +0.0022 unit (plain model runs at df380a6). Most of that spread was the
group's own ratio. Its wiring coupled the bottom plates to the top plates 0.8 fF more than sixteen array units on
the positive side and 1.8 fF more on the negative. That excess is fixed, while the trim is cut from cmim, which
moves with the capacitor corner, so the ratio's share changed by 0.0065 unit from the wcs to the bcs corners.

**Wrap plates joined beside the top-plate strip.** Each wrap column's plates were joined at both edges on Metal5,
which coupled into the top plates about 0.45 fF a side more than the array's units see. They are now joined on
Metal4 below the plates, which leaves an excess of 0.36 fF on the positive side and 1.36 fF on the negative, and
the trimmed unit is 5.03 um long. The net wrap error is +0.0008, -0.0005, -0.0008 and +0.0014 unit at tt, ss_hot,
ss_cold and ff_cold (plain model runs at 857aa2b). Where the negative group's remaining 1 fF over the positive one
comes from was not found. The int1_sc configuration passes DRC, LVS and its row (0.022 to 0.030 unit) at 857aa2b.
At tt, ss_hot, ss_cold and ff_cold the wrap testbench at 857aa2b (`signoff sim signoff/dsm.toml wrap`) reads a
worst charge of 0.100, 0.083, 0.082 and 0.122 unit, an OTA1 peak of 0.25, 0.29, 0.31 and 0.26 V, and x1's settling
at 0.024, 0.077, 0.078 and 0.029 unit, so the stretch row on x1 now holds at every corner.

## Second integrator

**Feed-forward of x1 delayed by its switches.** The x1 feed-forward capacitors were connected through 2/4 um
transmission gates of 0.5 um length, which had 2 to 6 kOhm near mid-rail at ss_hot, about 1.2 ns with 200 fF, in
series with OTA1's own 0.8 ns. y at the latch instant lagged x1, and the loop ran a period-4 limit cycle at ss_hot
(codes -1 to 8). The same switches left their channel charge on the floating bottom plates when phase 1 ended,
which stepped y by 0.3 to 0.8 LSB in phase 2. The feed-forward capacitors are now wired to u and x1 in both phases,
which removes both effects. Wider switches with half-size dummies also worked, at more clock load.

## Comparator

**Hysteresis from the set-reset latch.** A NAND set-reset latch loaded the two StrongARM outputs by its state, so after a 0 decision an input 1 mV above the trip point still decided 0. An equal inverter on each StrongARM output now drives a NOR set-reset latch, so both sides see the same load.

**Offset too large in the first cut.** A preamp gain of 2.5 let the latch add about half of a 3 to 6 mV offset. A 40 kOhm load with 25 uA PMOS sources, 10 um input pairs and 6 um latch inputs gave 3.5 mV sigma over 30 samples.

**Recovered warnings treated as failures.** Every transient's operating point needs gmin and source stepping under the kit's models, which prints singular-matrix warnings. The bench now fails only on aborted runs, errors, failed measurements and missing vectors.

**First decision after an operating point.** In clocked operation every evaluation pulls the StrongARM tail node to
ground, and the reset phase recharges it only to about 0.69 V at tt, against 0.86 V at the operating point. The first
decision after an operating point therefore tripped up to 0.3 mV away from every later one on the outer pair, and the
first offset testbench, which solved an operating point for each decision, had 3 of 16 outer offsets 0.2 to 0.3 mV
off. The testbench now takes every decision in one clocked transient and drops the first one.

**Comparator testbench stopped on its own breakpoint.** The testbench sent each stop time with six digits and then
required the transient to have passed the unrounded time. Where the rounding fell below it, ngspice stopped exactly
on the rounded breakpoint, and 3 of 124 runs of a clean-clone CI run failed although their decisions were valid.
The stop time is now sent with twelve digits and a stop on the breakpoint itself is accepted; the failed samples
(tt 13 and 25, ff_cold 9) then gave their offsets, and the other samples kept theirs.

## Chopped quantizer

**Ladder common mode slow after a swap.** With only its two ends driven, the string's common mode decayed in 2.6 ns
after a swap, and driver skew and preamp kickback left it 70 mV off. The centre unit is now two half units with their
midpoint on vcm, which brings the decay to 0.47 ns. A centre off vcm moves both taps of a pair together, so it does
not move a threshold.

**Driver resistance narrowed the taps.** End drivers near 150 ohm shrank the taps' span by 5 mV at the outer
thresholds, against the ladder testbench's 1 mV goal. The drivers are now 35 to 71 ohm (the two added, over the
corners), and each end's outer unit is 27 ohm short, about half of the drivers' mean.

**Transmission gate with its gates on the signal.** The always-on transmission gate that matches the top driver's
inverter delay had its gates on chop, so it passed degraded levels, the bottom driver's gate sat mid-rail at ss_cold,
the bottom end stuck mid-rail and three codes of the quantizer testbench were wrong. Its gates are on vdd and vss.

**Bus short overlapping the new pair.** The first swap timing closed the new pair while the bus short was still on.
Two long-channel inverters before the new pair give 0.24 ns of break before make.

**Timestep too small on the supply ramp.** With end units 3.47 um long the modulator stopped with a singular matrix
at an internal node of the rppd unit next to vrefn. 3.45 um runs. The cause was not found.

**Taps not settled after a swap.** With the swap early in phase 1, all sixteen preamp outputs flipped and
settled with a time constant of about 1.4 ns, and when phase 1 ended the taps were still 1.4 to 3.9 mV from their
settled values over the corners (quantizer testbench), against 0.03 mV. The selector now gives the next sign a cycle
ahead, and a sign latch in the quantizer passes it to the ladder and the y swap about 1.5 ns into phase 2, once every
decision is held, which brought the worst tap to 0.14 mV at ss_cold. The error did not come from the input devices'
gate-drain capacitance alone. A probe run at ss_cold showed the taps on the high half of the string pulled down by
18 mV 3 ns after the swap, while the ladder's end moved by 0.3 mV, so the currents of many taps added up along the
string, and the tail node of each pair that the swap moves up followed the preamp outputs' slow recovery.
Cross-coupled dummy devices that cancel the gate-drain capacitance made it worse (0.23 mV), and so did cascodes with
their gates on vdd (0.83 mV), which leave the pairs' drains too low at ss_cold and slow to recover. A longer
equaliser pulse also made it worse (0.20 mV for 2.2 ns against 0.14 mV for 1.5 ns), because the outputs then start
their recovery later. What fixed it was a faster preamp. Comparator loads of 20 kOhm instead of 40 kOhm halve the
gain and the outputs' recovery time, and the worst tap fell to 0.012 mV at ss_cold, with the sign latch opening
0.4 ns earlier and a 0.8 ns equaliser pulse (copies of the quantizer testbench's run folder at ss_cold; 27 kOhm gave
0.094 mV).

**Bus settling read against a swapped bus.** With the swap in phase 2, the bus late in phase 2 already carries the
next cycle's sign, so the quantizer testbench's bus figure first compared y with its own inverse. Turned back by the
sign, the late value still carried the swap's own tail and read 0.135 LSB at ss_hot for a 6 LSB cycle whose bus
was 0.007 LSB from its sources at the latch instant, and a read just before the swap carried the decisions'
kickback (0.026 LSB at ff_cold for 2 LSB). The quantizer testbench now reads the bus against the y that it drives.
The modulator testbench, which has no such reference, reads the bus before the swap in cycles whose sign changes.

**Static threshold error at ss_cold (open).** Without mismatch, at OTA2's output common mode, the thresholds' static
error after the absorbed gain is 0.05 mV rms at tt and 0.36 to 0.38 mV at ss_cold, over the 0.3 mV goal. The two
input pairs of each preamp sit at common modes that differ by the threshold, so their transconductances differ, and
the difference between OTA2's output common mode and the ladder's centre then survives the swap. An operating point
of the outermost comparator at ss_cold shows the cause: with its gates at 0.41 V the low pair's tail node sits at
54 mV, its tail device is in triode and carries 15.3 uA against the other tail's 25.8 uA. No tail device holds its
current at 54 mV: at that voltage even a deep weak-inversion tail from a local bias carried a third less than at
0.3 V. Three preamps were tried on a DC sweep of the sixteen thresholds in both chop states, run by hand
outside the benches at ss_cold (0.5406 V of common mode, no mismatch), where the preamp as built reads 0.360 mV.
Tails of the same current and twice the length gave 0.343 mV. Input pairs of twice the width gave
0.275 mV, at twice the input capacitance on the bus that OTA2 drives, and were not taken. Cascodes on the pairs with
their gates on vdd gave 0.404 mV. It stands in signoff/pending.

**Bus floating through reset.** The y swap first held both pairs open with the bus shorted for the whole reset, so
that every boost capacitor is charged before its switch first closes. The floating bus lost its common mode under
the comparators' kickback, and when the straight pair first closed it kicked OTA2: the first codes after reset sat
at full scale, and the -0.5 FS testbench's mean error rose to 0.0156 FS at tt and 0.0188 FS at ss_cold (goal 0.02;
0.0000 and 0.0031 before chopping). Reset now opens the pairs and shorts the bus in phase 2 only, and the straight
pair holds the bus on OTA2 in phase 1, which gave 0.0063 and 0.0000 FS (`signoff sim signoff/dsm.toml
modulator_neg --corner C`).

**Comparator sample stopped on the new ladder.** In the CI run of e536890 one of the 120 comparator samples
(ss_cold, sample 17) stopped with a timestep too small on vdd, once the ladder had its end drivers, and gave no
offset. The comparator testbench and the modulator testbench now put 1 Tohm from every node to ground. The
modulator testbench met the same stop on the supply ramp at 63 ns, at an internal node of the rppd unit next to
vrefn. With it, all 17 samples of the comparator at ss_cold ran, with offsets equal to those of the run without it.

## Model testbench

**OTA transfer sweep beside the loaded loops.** A DC sweep of one OTA into saturation in the same deck as the loaded
loops made every point fall back to gmin and source stepping, and cost 5.8 CPU-minutes at tt. The transfer now runs
in its own deck, swept outward from zero, and the slew current comes from two operating points.

**Carry errors that belonged to the array.** Measured against the capacitors alone, the carry cycles at ff_cold gave
+0.0054 and +0.0050 unit, the same sign both ways, and the model showed HD2 at -77 dBc. The cause was the array's
15-unit steps, which came out short by 0.021 unit falling and 0.011 unit rising. Each carry cycle is now compared
with a twin cycle of the same array step and no carry.

**Net wrap error read against the small-signal array.** The twin cycles isolated the wrap's own charge, but the
model bench compared it with Cw's small-signal capacitance and added sixteen times Cw's small-signal ratio to the
sixteen small-signal units, so the net wrap error was read against units that the loop never sees. In transient the
drawn units bring less than their small-signal capacitance on average, because each selection line's remaining
coupling into the summing-node side (0.26 to 0.52 fF, Layout of the first integrator) weights its unit. In a held-cell
transient at tt that stepped each unit alone (a one-off copy of the model's held-cell deck on the extraction of
509891c, run not kept), units 0 to 7 brought 1.0009 times their small-signal capacitance and units 8 to 15 0.9955,
with unit 12 at 0.9848 and unit 3 at 1.0099, and all sixteen together 0.9982. The check that had kept the
small-signal units, the input-charge deck's mean unit against its small-signal value (1.0009 at tt), stepped units 0
to 7 only, so it saw the heavier half. The twin cycles now step all sixteen units, and the carry errors are read
against that step and scaled to the small-signal array, so the model carries the drawn wrap group's ratio to the
drawn array. The net wrap error, +0.0008, -0.0008, -0.0016 and +0.0012 unit against the small-signal array at tt,
ss_hot, ss_cold and ff_cold in the CI run of e49fa45, reads +0.0287, +0.0256, +0.0255 and +0.0314 unit against the
transient array (`signoff sim signoff/dsm.toml model` at 5f62033). The input-charge deck steps all sixteen units too.
The circuit is unchanged, and the net error's goal stands in signoff/pending. The start-up trim takes the systematic
part out with codes of -11 to -13 on the plain runs, which leaves the random part two to four codes of range on
that side, and three to five of the ten samples of each corner end on code -15 with up to 0.013 unit left. On ss_cold
sample 4, at code -15 with 0.0087 unit left, the model reads 88.6 dBc, and 91.1 dBc with the systematic part removed
(`make sfdr-budget` on the same run's parameter files).

**A constant in ngspice's control language.** `let c = ...` printed 2.998e8, because `c` is the speed of light
there. The vectors have longer names.

## Selector

**Bench too slow in Icarus.** Bit-level always_comb loops and nested generate chains set off cascades of events, up to 6 ms a cycle. The logic is written as loop functions in continuous assignments.

**d_cosim port order.** The vlnggen shim maps the first pin of a vector to its most significant bit, so the instance lists t15 to t0, rst, clks and code4 to code0, wcar, wlev, sel15 to sel0.

## Clock generator

**Phase 1 shorter than phase 2.** ck came through two inverters and ckb through one, so phase 1 lost one gate delay to phase 2 (6.61 against 6.78 ns at tt). The ckb inverter is now a slow one of 0.4 um length, which balances the two within 20 ps.

**clks inverted.** The selector clock was first taken through an odd number of stages from the phase 1 driver, so it rose when phase 1 fell. It is now taken from the phase 1 pre-driver through two inverters.

## Real-number model

**Parameter values read as failures.** Verilator's `$sscanf` returns -1, not 1, when the text ends right after the
number, so every value of the parameter file was refused. Each value is now read with one `%f` conversion, and a
second `%f%s` conversion must find nothing left over.

**A garbled-file test that tested nothing.** The test that breaks the OTA table first edited a string that the
parameter file does not hold, so it passed on an unchanged file. It now edits a string that exists and checks that
the file changed.

**Spectral check of the NTF.** Without a window, leakage from higher frequencies made the lowest band read 1.44 times
|1 - z^-1|^4. The test now uses the Blackman-Harris window of the measurement.

**Dynamic range that moved with the record.** The line fitted through SNDR at −70 to −30 dBFS on one 65,536-point
record gave 74.0 dB on the plain ss_cold parameters, and 70.7 and 72.1 dB on 2^18 and 2^20 points. At −70 dBFS the
loop falls into idle tones, strongest near 2.1 MHz, which the thermal noise estimate only partly breaks up. Without
noise the model's in-band error at −70 dBFS climbed over the first 250,000 cycles from −78.3 to −69.3 dBFS and stayed
there as one tone, and with noise a single record read anywhere from −73.9 to −68.4 dBFS, by seed and length alike,
while at −50 dBFS and above it held within 0.2 dB. Chopping was not the cause, since chopping off gave the same codes,
nor the noise generator, since the reading moved with the length without noise too. The window and the DC and lobe
exclusion read white input noise of known power within 0.1 dB on every length. With 10 mV of noise at the quantizer,
which breaks up the idle tones, every record read within 0.7 dB of the others. The bench now takes the mean noise
power of eight 2^20-point records at −70 dBFS with different noise seeds (Real-number model, Measurement).

**Wrap error estimate too wide without weights.** The start-up measurement first fitted the output's in-band
spectrum on the filtered carries with every bin alike. On the nominal test case with corner-like noise (eight
seeds, planted errors of ±0.015 unit, 2^18 cycles) it read the error within 0.0028 unit at a DC input of
0.02 FS and 0.0033 unit at 0.06 FS, more than a step of the trim, because the loop's shaped noise rises
steeply across the band while the carries' in-band content lies near the sawtooth. Each bin is now weighted by
the smoothed spectrum of what the unweighted fit leaves, which brought the worst error to 0.0011 unit at
0.02 FS and 0.0009 unit at 0.03 FS, and the test input is 0.03 FS.

## Simulation time

**Modulator testbench four times its CPU budget.** With gear integration at a relative tolerance of 1e-3 and every
step held to 50 ps, the 200-cycle run took 71.7 to 77.5 CPU-minutes a corner, almost all of it in the PSP model's
evaluation. Trapezoidal integration, a maximum step of 0.5 ns and a relative tolerance of 2e-3 cut the number of
time points. The setting was kept after the whole 200-cycle run at tt and ss_hot, against the clean-clone CI run
of the same circuit; a setting may move the mean error by at most 0.0025 FS and the power by at most 1 %.

| Setting | Corner | CPU-minutes | Mean error (FS) | Power (mW) | Codes |
|---|---|---|---|---|---|
| gear, reltol 1e-3, step 50 ps (CI run) | tt | 71.7 to 77.5 | 0.0031 | 8.25 | 2 to 6, sigma 0.76 |
| gear, reltol 1e-3, step 50 ps (CI run) | ss_hot | 71.7 to 77.5 | 0.0056 | 6.74 | -1 to 8 |
| trap, reltol 2e-3, step up to 0.5 ns | tt | 26.5 | 0.0031 | 8.247 | 3 to 6, sigma 0.72 |
| trap, reltol 2e-3, step up to 0.5 ns | ss_hot | 26.8 | 0.0069 | 6.738 | -1 to 8, sigma 2.96 |

The trial runs were `signoff sim signoff/dsm.toml modulator` at each corner on the schematic of the first landing.

**Comparator testbench at 0.48 CPU-minute a sample.** Each of 28 short transients repeated the operating point's
gmin stepping at a fixed 20 ps step. One transient for both comparators, stopped and resumed with alter between
decisions at a 200 ps maximum step, takes 0.11 CPU-minute a sample at tt and 0.14 at ss_cold, with the same offsets
as a reference that solved an operating point for each decision and read it in the third cycle (20 of 20 equal).

**Wrap testbench at up to 13.6 CPU-minutes a corner.** The same settings were tried on the wrap testbench, on the
first integrator of the first landing, where the charge error may move by at most 0.01 unit. The CPU time is the
user time of the whole `signoff sim` run.

| Setting | Corner | CPU-minutes | Charge error (units) | OTA1 peak (V) |
|---|---|---|---|---|
| gear, reltol 1e-4, step 100 ps | tt | 7.4 | 0.0095 | 0.450 |
| gear, reltol 1e-4, step 100 ps | ss_hot | 7.2 | 0.0683 | 0.560 |
| trap, reltol 2e-3, step up to 0.5 ns | tt | 1.8 | 0.0092 | 0.450 |
| trap, reltol 2e-3, step up to 0.5 ns | ss_hot | 1.9 | 0.0680 | 0.560 |

**Extracted OTA with every finger a transistor.** Magic writes each finger of a drawn device as a transistor of
its own, so the two extracted OTAs held 774 transistors where the schematic has 58, and the modulator testbench
with the extracted first integrator took 58.5 CPU-minutes at tt (`signoff sim signoff/dsm.toml modulator --corner
tt`, on a loaded machine) against the 50 that the project allows. The NMOS devices now use fingers twice as wide
(the sinks, sense devices, cascodes and boosters), and the replica doubles with them so that it keeps their finger
widths, which leaves 299 transistors in each OTA. The PMOS current sources keep their 10 um fingers: the kit's PMOS
carries about a quarter less current a micrometre in one 20 um finger than in two of 10 um, so against the bias
cell's 10 um reference the tail lost a third of its current (OTA current 2.28 instead of 2.80 mA, gm 8.0 instead of
10.2 mS at tt). KLU in place of SPARSE then brought the same run to 42.3 CPU-minutes.

**Transistor runs half as slow again with the phase 2 swap, which was the machine.** In the clean-clone CI run of
61a8338 the -0.5 FS testbench took 18.6 to 19.6 CPU-minutes a corner against 11.4 to 12.2 in the run of e536890,
and the 200-cycle runs took 70.8 to 72.5 CPU-minutes at ss_hot, ss_cold and ff_cold against 49.0 to 54.5. The
circuit had added a sign latch and sixteen equaliser switches, and the preamp loads were halved. Run side by side
at tt with ngspice on their own decks, the -0.5 FS testbenches of 201b4ac (before the swap) and 61a8338 took 1,249
and 1,221 CPU-seconds, with 13,283 and 13,930 time points. Cut at 500 ns, the deck of 61a8338 ran within 6 % of
itself with the equalisers taken out, with 40 kohm loads, with the sign latch replaced by a controlled source, and
with all three, and the deck of 201b4ac took 504 CPU-seconds with its own extracted int1_sc and with that of
61a8338. The slower CI run came from the machine, whose speed for the same deck moved by a quarter between runs on
the same day (the deck of 201b4ac took 16.6 and 20.8 CPU-minutes in two runs). Of the settings, a relative
tolerance of 3e-3 cut 12 % of the time points and a 1 ns maximum step 4 %, and trtol 10 none; none of them was
taken, since each would need the whole 200-cycle runs at every corner against the present figures.

**Transistor runs over the CI budget, from fingers and trtol.** After the wrap trim the 200-cycle runs took 75.2
to 80.4 CPU-minutes a corner in the clean-clone CI run of 15e5cf0, and the next CI run did not end within its two
hours. Two causes were found. Magic writes every finger as a transistor, so the two extracted OTAs held 594 PSP
instances for 58 drawn devices, and int1_sc 482, which join to 402. The modulator's configuration now simulates
Magic's extraction with each set of parallel fingers joined as one device of m fingers, their junction areas and
perimeters averaged (`layout/merge_fingers.py`, `make extract`), which signoff matches against the schematic.
The OTA1 testbench at tt printed the same figures to every digit on both netlists, the wrap sequence at ff_cold
read 0.1307 against 0.1288 unit and 0.4012 against 0.4009 V, and a 12-cycle modulator run at tt took 7.4 against
10.6 CPU-minutes with the same codes and the power within 0.001 %. The second cause is ngspice's own: with any
XSPICE device in the circuit it cuts trtol from 7 to 1 for the whole circuit, which the earlier trial of trtol 10
could not change. `set xtrtol` overrides it. On a 420 ns cut of the deck at tt the setting gave:

| trtol | CPU-seconds | Time points | Rejected | Against trtol 1 |
|---|---|---|---|---|
| 1 (ngspice's choice) | 335 | 5,355 | 1,241 | |
| 3 | 249 | 3,544 | 713 | same codes, x1 within 0.4 mV, power within 0.005 % |
| 7 | 228 | 2,449 | 329 | x1 held in reset 3.5 mV higher, codes apart from the first cycle after reset |

The deck now sets trtol 3. Whole 200-cycle runs on the joined extraction (`signoff sim` of the modulator at each
corner, at 5c0ce6b) took 44.1, 43.6, 46.8 and 44.4 CPU-minutes at tt, ss_hot, ss_cold and ff_cold with seven
runs sharing the machine, and read mean codes of 4.010, 4.000, 4.000 and 4.015 and powers of 8.548, 7.003, 6.751
and 10.380 mW, against 4.010, 3.995, 4.000 and 4.015 and 8.548, 7.003, 6.751 and 10.378 mW in the CI run of
15e5cf0. With trtol 1 the joined extraction took 66.2 CPU-minutes at ff_cold (mean code 4.010).

**Timestep too small late in the ff_cold run with trapezoidal steps.** In the clean-clone CI run of 23b1307
(trapezoidal steps, trtol 3) the 200-cycle run at ff_cold stopped at 2.997 us, 189 cycles in and 0.4 ns after the
selector's outputs switch, with a timestep too small and no cause recorded. The other three corners had taken 41.4
to 45.0 CPU-minutes. The bench's repeat with a 40 ps first step would have added a whole run to CI's wall time,
so the CI run was stopped there. Gear integration damps the ringing
that the trapezoidal rule leaves after a sharp edge. On the 420 ns cut at tt, gear at trtol 3 took 300
CPU-seconds against 249 with trapezoidal steps and 420 with gear at trtol 1, with the same codes, x1 within
0.9 mV and the power within 0.02 % of the trapezoidal run at trtol 1. The deck now integrates with gear.

**Last cycle's next sign read after the run.** The modulator testbench reads the sign 1.5 ns into the phase 1 that
follows each measured cycle, to see whether the bus swaps in that cycle's phase 2. The run stopped 2 ns after the
last cycle, and at ss_hot that phase 1 starts about 1.7 ns late, so the read fell outside the run and a 60-cycle
run at ss_hot failed after its simulation. The run now stops 5 ns after the last cycle.

**Timestep too small in the reset at tt.** In the clean-clone CI run of 61a8338 the +0.5 FS run at tt stopped 64 ns
into the reset with a timestep too small, with trapezoidal integration and a 50 ps first step. The -0.5 FS run at tt
and every other corner ran. The same deck cut at 120 ns ran with a 40 ps first step, with gear integration, with a
relative tolerance of 1e-3 and with a 0.2 ns maximum step. The first step moves nothing that the testbench reads,
so a run that stops so is repeated once with a 40 ps first step. The cause in the circuit was not found.

## Wrap trim

**Plate switches did not fit the core's lower rows.** The four trim plate switches of each row stand beside the wrap
drivers, so that wq and wqb gain no long wire. With the side pins one pin wider, the middle of the NMOS row needed
71 um where 70 were left. The lower rows now run 5.6 um further out on each side of the slices, and the right-hand
lanes follow the end of the rows rather than the side pins, which before the trim were the same place.

**TopMetal1 of the trim capacitor under its minimum width.** The kit's cmim of 1.35 um draws its TopMetal1 1.31 um
wide, and a 0.9 um finger from it to the wrap bus's run failed TM1.a (1.64 um) and TM1.b in the kit's deck. The
capacitor now sits under the run itself, whose 2 um of TopMetal1 covers it.

**Ladder's far end drawn on the wrong head.** The first drawing tied end a of the ladder to the top head of its last
unit, which the link to its neighbour already used, so LVS found end a open and the ladder's two ends on one net. The
script now takes the end from whichever head the last link left free.

**Zero code moved the wrap error at ss_cold.** With the plate switches at 1/2 um and 0.13 um and the tree's gates at
1/2 um and 0.5 um, the net wrap error at the zero code rose from -0.0008 to +0.0058 unit at ss_cold and from +0.0008
to +0.0023 at tt (plain model runs at 2759972), and the carry errors at ss_cold came out +0.0023 up and +0.0017 down
against -0.0048 and +0.0048 before. The extraction gives the plate nodes about 60 fF of wiring and the tap and the
middle 50 and 75 fF, mostly the long lanes and the block's tracks. At ss_cold a 0.13 um switch has about 115 kOhm at
the middle of the rail, so a plate needed several nanoseconds to settle, and at tt every switching of wq kicked the
tap by about 17 mV, which decayed through the tree with about 3.6 ns (the int1_sc testbench with the trim nodes
saved). Neither had settled by the end of the carry's phase 1. On copies of the twin-cycle deck at ss_cold, plate
switches of 0.5 um length gave +0.0033 unit, and with the tree twice as wide as well +0.0008 unit, with the trim's two
ends within 2 % of each other (+0.0347 and -0.0352 unit, against +0.029 and -0.037 before). Twice the plate switches'
width on top moved the net error by 0.0001 unit and was not kept. 500 fF on the tap and the middle gave +0.0019 unit
with the short tree, and was not kept either, since through the tree it would take about 100 ns to charge after
power-up, an estimate. At tt the carry errors' net was the same as before the trim, and the change came from Cw over
the array, 1.00046 against 1.00037: the redrawn core couples the wrap bottom plates into their top plates 0.04 fF more
on the positive side and 0.07 fF more on the negative. The trimmed wrap unit is now 5.025 um long against 5.03 before.
The plain model runs at ffef318 then read a net wrap error of +0.0008 unit at tt and -0.0005 at ss_cold at the zero
code, and copies of the same block runs at ss_hot and ff_cold -0.0003 and +0.0011 unit.

**Carry errors of one sign at ss_cold.** At the zero code the carry errors at ss_cold were then -0.0035 unit up and
+0.0064 down (ffef318), against -0.0048 and +0.0048 before the trim, so +0.0014 unit came on every carry whatever its
direction. That part is not a Cw error, no code removes it, and it put HD2 at 1398 kHz: the plain ss_cold run read
88.2 dBc, and 91.5 dBc on a copy of its parameter file with the two carry errors made equal and opposite at the same
net. At tt it was +0.0003 unit. The copy of the twin-cycle transient in benches/wrap_probe.py showed it complete at
the end of phase 1. On copies of the twin-cycle deck at ss_cold it was +0.0006 unit with the trim capacitors cut from
their plates, +0.0010 with the plates' wiring to the summing nodes and the top plates cut, +0.0010 with 200 fF on the
tap and the middle, +0.0013 with the negative lane moved one place away from sumn, +0.0014 with the ladder's units
and end drivers four times as wide, and +0.0007 with the tree four times as wide. The tree is now four times as wide,
8/16 um in one finger each: drawn in two and four fingers it extracted as 180 transistors instead of 60. The trimmed
wrap unit stays at 5.025 um. The plain model runs at 8c17c4f read carry errors of -0.0056 and +0.0057 unit at tt and
-0.0053 and +0.0066 at ss_cold, a net wrap error of +0.0008 and -0.0016 unit at the zero code, and an SFDR of 91.6 and
93.0 dBc. Copies of the same block runs at ss_hot and ff_cold read -0.0008 and +0.0012 unit.

**Trim plates coupled to the summing nodes.** The extraction couples each trim plate to its summing node, 0.26 fF on
the positive side and 0.85 fF on the negative (0.47 fF with the negative lane one place further out). A plate then
puts charge on the summing node whenever it moves, also in phase 2 with the waiting level, where the trim capacitor
itself gives none. Read against the zero code's twins instead of twins at the same code, the trim's step came out
0.0028 unit at tt and 0.0027 at ss_cold against 0.0024 and 0.0023, and the two ends at ss_cold +0.036 and -0.044 unit
(copies of the deck on the extraction of ffef318). The trim is therefore read with twins at each end code, which
costs ten cycles of the deck. Shielding the plates' lanes and tracks from the summing nodes is not done.

**Model against transistors missed at ff_cold with the trim.** In the clean-clone CI run of 15e5cf0 the model's
mean code over the 200 cycles at +0.5 FS read 3.970 at ff_cold against the transistors' 4.015, an agreement of
0.0056 FS against the specification's 0.005. The agreement model takes the carry errors from the run's own carry
cycles, and at ff_cold the run read an up-carry error of +0.032 unit, against -0.0076 unit in the twin-cycle
transient of the model testbench. On the run's parameter file the model, run by hand (runs not kept), read 3.970 to
3.975 over twenty noise seeds, and 3.980 with the twin-cycle carry errors put back, so the noise does not set the miss and the carry
errors set only part of it. In 12-cycle copies of the modulator testbench at tt (`signoff sim`, before the trim and at
82e5a86) the run's up-carry error was 0.013 unit before the trim and 0.021 with it, and the wrap sequence's OTA1 peak at ff_cold rose to 0.40 V from 0.25 to 0.31 V over the corners.
The trim circuit thus seemed to move the carry cycles in the closed loop more than in the twin-cycle transient.
The row stood in signoff/pending until the idle charge below was found.

**Idle charge of the first integrator missing from the model.** Most of the agreement miss at ff_cold was a
charge that int1_sc brings every cycle with no input, which the model did not have. The extraction couples the
gate of the positive input switch to the positive wrap top plate with 0.66 fF, against 0.04 fF on the negative
side. The top plate holds that coupling's charge when ph2e opens, the boosted gate then falls by about 1.5 V, and
phase 1 hands the charge to the summing node, an input of +0.02 to +0.026 code. A transient of the cell alone
with held summing nodes (`model/charge.py`, deck of 320377e on the extraction of 15e5cf0) read -0.0215 unit a
cycle at tt and -0.0257 at ff_cold, -0.0007 on the schematic, and -0.0034 and -0.0049 with the 0.78 fF between
the input switches' gates and the switched top plates cut. Cs over the array read 0.9925 and 0.9892 in the same
transient, within 0.16 % of the small-signal 0.9932 and 0.9908, so the loop's gain was not the cause. The model
now takes the idle charge from that transient, and on the saved data of the CI run of 15e5cf0 the agreement reads
0.0000, 0.0025, 0.0019 and 0.0025 FS at tt, ss_hot, ss_cold and ff_cold (doc/model.md, Idle charge). The wiring
itself is unchanged. Moving the wrap top plate's track away from the input switch's gate, or shielding it, would
remove most of the charge, and is not done. The carry cycles of the closed loop at ff_cold still read +0.032 unit
against -0.0076 in the twin-cycle transient, which this does not explain.
