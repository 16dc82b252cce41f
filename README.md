# kolshapeadc

kolshapeadc is the receive modulator of an ADSL2+ modem front end in IHP SG13G2. It is a second-order,
17-level, fully differential switched-capacitor delta-sigma modulator that samples at 70.4 MHz and resolves
the 2.2 MHz downstream band at an oversampling ratio of 16. Feedback-DAC mismatch is kept out of the band by
noise-shaping element matching: a modulo-16 accumulator in thermometer form, partitioned data weighted
averaging over the even and odd units, the array's charge difference taken by the first integrator, and a
wrap capacitor that restores the 16 units lost at each accumulator wrap. The flash quantizer chops its
comparators' offsets: a pseudo-random sign from the selector swaps the comparator bus and the ladder's ends,
and the selector inverts the decisions back, so each comparator's own offset becomes noise.

```
 vinp/vinn --[bootsw]--> int1: Cs, OTA1, Cf1 --x1--> int2: OTA2 sums x2 + u + 2 x1 --y/2--> yswap --> 16 comparators --t--> selector
                            ^  16-unit array                ^ u and x1 feed-forward            ^          ^ ladder taps       |  |
                            |  wrap capacitor                                                  +-- chop --+-------------------+  |
                            +--------------- sel[15:0], wlev, wcar (accumulator, carry, PDWA pointers) <------------------------+
```

The analog blocks are hand-written SPICE subcircuits in `cells/`, one a file, on sg13_lv devices, cap_cmim
and rppd. The integrators and the top level are netlists of these cells in `levels/`. The first integrator's
two cells, the OTA and the switched-capacitor network int1_sc, are drawn by the gdstk script in `layout/`
from the kit's device PCells, and every testbench that uses them simulates their extracted netlists. The
selector is synthesisable SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Verilator. The
real-number model in `model/` is SystemVerilog too, built by Verilator with the selector in its loop, and
takes its parameters from block simulations at each corner and mismatch sample (doc/model.md). The
testbenches are in `benches/`, the sizing tables in `sizing/`, and the measurement code in `measure/`.

## Results

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-24, of commit
a6e0b2a. The modulator's configuration ended SIGNOFF OPEN, with every failing item in `signoff/pending` (the flow
rows, the static threshold goal and the two net wrap error goals), and the int1_sc and OTA configurations ended SIGNOFF PASS. The last column
says which netlists a figure comes from. Extracted means the OTA and int1_sc as extracted from their layouts with
capacitance only, each transistor's parallel fingers joined, and the rest of the circuit as schematics with
junction areas and estimated wire loads. Model figures come from the real-number model with parameters from block
runs on those netlists at the same corner and sample, each die trimmed by its start-up measurement. Limits are the
specification's, rows marked goal are the project's own, and a figure in bold misses its limit or goal.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Mean code error, 200 cycles at +0.5 FS, whole modulator (FS) | at most 0.02 | 0.0019 | 0.0000 | 0.0000 | 0.0019 | extracted |
| Model against transistors, mean code of the same 200 cycles (FS) | at most 0.005 | 0.0006 | 0.0019 | 0.0019 | 0.0019 | model, extracted |
| Mean code error, 40 cycles at -0.5 FS after reset (FS) | goal at most 0.02 | 0.0031 | 0.0031 | 0.0031 | 0.0063 | extracted |
| Standard deviation of the 200 codes at +0.5 FS | goal at most 1.2 | 0.88 | 0.77 | 0.77 | 0.72 | extracted |
| Settling error of y on the comparator bus at the latch instant, rms (LSB) | goal at most 0.1 | 0.039 | 0.070 | 0.031 | 0.063 | extracted |
| Settling error of y on the comparator bus, worst (LSB) |  | 0.050 | 0.213 | 0.057 | 0.097 | extracted |
| Settling error of OTA2's output at the latch instant, rms (LSB) |  | 0.034 | 0.060 | 0.034 | 0.044 | extracted |
| Power, supply and references (mW) | at most 10 at tt | 8.55 | 7.00 | 6.75 | 10.38 | extracted |
| Second summing node common mode at the end of the run (V) | goal 0.2 to 0.4 | 0.290 | 0.310 | 0.306 | 0.264 | extracted |
| Model SNDR at -6 dBFS, 699 kHz, 2^20 cycles (dB) | at least 62 | 64.5 | 64.3 | 65.1 | 64.9 | model |
| Model SFDR at -6 dBFS, worst of 10 mismatch samples (dBc) | at least 80 (stretch 86) | 91.5 | 89.5 | 88.6 | 92.5 | model |
| Model SFDR, same samples with chopping off, worst (dBc) |  | 67.7 | 67.3 | 67.6 | 67.5 | model |
| Model dynamic range, mean noise of eight 2^20-point records at -70 dBFS (dB) | stretch at least 70 | 70.7 | 70.4 | 71.2 | 71.0 | model |
| Model STF at 0.1, 1.1 and 2.1 MHz (dB) |  | -0.06, -0.06, -0.05 | -0.04, -0.04, -0.03 | -0.04, -0.04, -0.04 | -0.08, -0.08, -0.08 | model |
| Net wrap error, carry cycles against the step of the array's sixteen units in transient, trim at zero (units) | goal within +-0.003 | **+0.0287** | **+0.0256** | **+0.0255** | **+0.0314** | extracted |
| Net wrap error of the model, carry errors and Cw against the array (units) | goal within +-0.003 | **+0.0287** | **+0.0256** | **+0.0255** | **+0.0314** | model, extracted |
| Net wrap error over the 10 samples, trim at zero (units) |  | +0.0228 to +0.0469 | +0.0196 to +0.0438 | +0.0195 to +0.0437 | +0.0254 to +0.0495 | model, extracted |
| Net wrap error left by each sample's trim code (units) |  | -0.0008 to +0.0114 | -0.0019 to +0.0088 | -0.0020 to +0.0087 | -0.0016 to +0.0129 | model, extracted |
| In-band noise estimate from .noise (V^2) |  | 6.5e-09 | 7.2e-09 | 4.7e-09 | 5.5e-09 | extracted |
| Static threshold error after the absorbed gain, rms over 10 samples (mV) | goal at most 0.3 | 0.08 to 0.22 | 0.13 to **0.47** | 0.28 to **0.65** | 0.06 to 0.20 | schematic |
| Thresholds on a swap cycle, and on a 3-code step, after the absorbed gain, rms (uV) |  | 0.9, 2.0 | 0.1, 0.6 | 1.1, 1.4 | 1.1, 3.6 | schematic |
| Ladder taps after a swap, worst error when phase 1 ends (mV) | goal at most 0.03 | 0.0088 | 0.0126 | 0.0118 | 0.0102 | schematic |
| Comparator bus after a swap, worst error when phase 1 ends (LSB) | goal at most 0.1 | 0.008 | 0.008 | 0.006 | 0.011 | schematic |
| Sign latch closing ahead of clks (ns) |  | 0.17 | 0.27 | 0.28 | 0.11 | schematic |
| Sign latch opening after lat (ns) |  | 1.14 | 1.75 | 1.57 | 0.76 | schematic |
| Equaliser pulse, shortest (ns) |  | 0.66 | 0.98 | 0.76 | 0.44 | schematic |
| Ladder end drivers, sum and difference (ohm) | goal at most 400 and 60 | 48.4, 8.8 | 70.9, 2.3 | 70.9, 0.5 | 34.9, 7.5 | schematic |
| OTA open-loop gain, CMFB closed (dB) | at least 50 | 64.3 | 59.9 | 62.1 | 66.9 | extracted |
| OTA1 phase margin, loop gain with the integrator's network (deg) | at least 60 | 80.1 | 79.7 | 81.2 | 80.6 | extracted |
| OTA1 CM loop phase margin (deg) | at least 45 | 62.0 | 58.6 | 50.9 | 66.6 | extracted |
| OTA2 phase margin (deg) | at least 60 | 75.0 | 73.9 | 76.8 | 75.8 | extracted |
| OTA2 CM loop phase margin (deg) | at least 45 | 73.6 | 72.5 | 66.5 | 77.7 | extracted |
| OTA output common mode (V) |  | 0.554 | 0.537 | 0.540 | 0.572 | extracted |
| OTA transconductance (mS) |  | 10.2 | 8.7 | 10.7 | 12.3 | extracted |
| Wrap sequence, worst charge per cycle (units) | goal at most 0.25 | 0.104 | 0.094 | 0.095 | 0.131 | extracted |
| Wrap sequence, OTA1 peak output in phase 1 (V) | goal at most 0.46 | 0.22 | 0.28 | 0.30 | 0.40 | extracted |
| Wrap sequence, x1 at the end of phase 1 against its held value (units) | stretch, at most 0.1 | 0.028 | 0.087 | 0.091 | 0.033 | extracted |
| Comparator offset sigma, centre taps, 30 samples (mV) | at most 8 | 4.47 | 4.27 | 3.19 | 4.42 | schematic |
| Comparator offset sigma, outermost taps, 30 samples (mV) | project row, at most 8 | 4.20 | 4.54 | 3.52 | 3.72 | schematic |
| Comparator decision after lat, 1 mV overdrive (ns) | goal at most 1.0 | 0.34 | 0.58 | 0.72 | 0.22 | schematic |
| Ladder, worst threshold error in either chop state (mV) | goal at most 1.0 | 0.025 | 0.469 | 0.511 | 0.310 | schematic |
| Clock non-overlap (ns) | goal at least 0.15 | 0.28 | 0.44 | 0.45 | 0.18 | schematic |
| ph1d after ph1 (ns) | goal at least 0.5 | 0.77 | 1.17 | 0.96 | 0.52 | schematic |
| Selector bench, failed checks in 5,311 cycles | 0 | 0 |  |  |  | RTL |
| Selector outputs unknown after reset in Icarus | 0 | 0 |  |  |  | RTL |

Bold figures are missed, and each stands in `signoff/pending`. The net wrap error misses its goal by about 0.03
unit at every corner. Read against the step of the array's own sixteen units in transient, the drawn wrap group is
that much larger, and the start-up trim takes it out (Wrap trim). The model's agreement, which missed its row at
ff_cold in the CI run of 15e5cf0 (0.0056 FS), now holds at every corner. That miss came from a charge that int1_sc
brings every cycle at zero input, -0.019 to -0.026 unit, which the model lacked and which the agreement model had
put on the carry cycles (doc/model.md, Idle charge). The model now measures it by a 12-cycle transient of the cell
and takes it as an input each cycle. The int1_sc and ota configurations' own rows are given under Layout. The phase
margin is read on the loop gain beta times A, with the integrator's feedback network and load in place, at its
unity crossing (beta is 0.14 for OTA1 and 0.44 for OTA2). The settling error of y is the difference between the
comparator bus when the comparators latch and its value late in phase 2, in the quantizer's 37.5 mV LSB. In a cycle
whose next sign differs, the bus is read just before the sign latch opens instead, because after it the bus carries
the next sign. The quantizer testbench reads the bus against the y that it drives. The comparators' offset sigma
rose from about 3.2 to 4.5 mV at tt with the 20 kOhm preamp loads, whose lower gain refers more of the latch's
offset to the input. It is chopped, and stays within the limit of 8 mV. The power at ff_cold passes 10 mW; the
specification states power at the typical corner alone.

### Extraction against schematic

This comparison is of the design before the chopped quantizer and before the wrap group was trimmed. The
schematic figures were run with `signoff sim signoff/dsm.toml BENCH --corner C --schematic`, on the tree of
84cd784 for the modulator and the wrap sequence, and of 8aaf339 for the OTA testbenches (the two commits have
the same OTA), and the extracted ones come from the clean-clone CI run of 84cd784. Each cell shows schematic /
extracted.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Mean code error at +0.5 FS (FS) | 0.0013 / 0.0013 | 0.0013 / 0.0025 | 0.0013 / 0.0019 | 0.0025 / 0.0006 |
| Standard deviation of the codes | 0.71 / 0.73 | 0.84 / 0.73 | 0.74 / 0.70 | 0.87 / 0.76 |
| Settling error of y, rms (LSB) | 0.008 / 0.037 | 0.040 / 0.050 | 0.033 / 0.028 | 0.035 / 0.065 |
| Power (mW) | 8.37 / 8.47 | 6.84 / 6.93 | 6.56 / 6.66 | 10.17 / 10.28 |
| CPU time of the modulator run (CPU-minutes) | 28.2 / 46.8 | 27.5 / 46.0 | 28.6 / 47.4 | 27.5 / 48.2 |
| Wrap sequence, worst charge per cycle (units) | 0.006 / 0.124 | 0.028 / 0.126 | 0.022 / 0.117 | 0.020 / 0.150 |
| Wrap sequence, OTA1 peak (V) | 0.16 / 0.26 | 0.31 / 0.31 | 0.41 / 0.32 | 0.23 / 0.26 |
| Wrap sequence, x1 settling (units) | 0.007 / 0.025 | 0.027 / 0.100 | 0.018 / 0.103 | 0.012 / 0.033 |
| OTA gain (dB) | 64.3 / 64.3 | 60.0 / 59.9 | 62.1 / 62.1 | 66.9 / 66.9 |
| OTA1 phase margin (deg) | 81.9 / 80.1 | 81.6 / 79.7 | 82.7 / 81.2 | 82.1 / 80.6 |
| OTA1 CM loop phase margin (deg) | 62.3 / 62.0 | 60.1 / 58.6 | 51.3 / 50.9 | 65.9 / 66.6 |
| OTA2 phase margin (deg) | 78.3 / 75.0 | 77.6 / 73.9 | 79.6 / 76.8 | 78.7 / 75.8 |
| OTA2 CM loop phase margin (deg) | 73.4 / 73.6 | 73.0 / 72.5 | 66.4 / 66.5 | 77.0 / 77.7 |

The drawn wiring costs OTA2 about 3 degrees of phase margin and OTA1 about 2. In the wrap sequence OTA1's peak is
lower on the extraction at the cold corners (0.32 against 0.41 V at ss_cold) and higher at tt and ff_cold, and it
stays within its goal at every corner. The worst charge of a cycle rises to 0.12 to 0.15 unit. Two parts of it are
known from the int1_sc testbench: every drawn unit is 1.5 % larger than the kit's cmim, while the extracted Cs
carries 7 fF (1.1 %) of fringe, so input and array differ by about 0.4 %, about 0.06 unit on the sequence's 16-unit
steps (an estimate from these figures, not a run of its own); and the drawn wrap group's carry error was 0.04
unit, which the trimmed group brought to 0.020 to 0.026 unit (doc/failures.md).
x1's settling at the end of phase 1 reaches 0.103 unit at ss_cold on the extraction (0.018 on the schematic), past
its stretch bound of 0.1, which gates nothing. The settling error of y at the latch rises from 0.008 to 0.037 LSB
at tt and from 0.035 to 0.065 LSB at ff_cold, and stays within its goal at every corner. The schematic runs' CPU
times come from a less loaded machine than the CI run's.

After the first ten cycles from reset the codes at +0.5 FS stay within 3 to 5 at every corner, in a pattern of
threes, fours and fives. The period-4 limit cycle that the first landing showed at the slow corners (codes -1 to
8 at ss_hot, standard deviation 2.96) is gone. Its causes were the late arrival of Cs's charge at OTA1 and the
switches in the feed-forward path of x1 (doc/failures.md).

![output codes](doc/modulator_codes.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER ...` from that run's modulator folders at tt and
ss_hot.

### Crossed corners

Each block's shortest testbench was run once at the crossings of the specification's ranges that the four
locked corners leave out, with `make crossed` (configuration `crossed/crossed.toml`, which CI does not run),
on the tree of commit 1ae8ae3, schematic, before the first integrator was drawn; it has not been run on the
extraction. Every row and goal held, and the run ended SIGNOFF PASS. Passives are
typical on the sf and fs corners, and every crossing is at 1.08 V.

| Figure | Bound | ss_cold_bcs | ff_hot_bcs | ff_hot_wcs | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|
| OTA open-loop gain (dB) | at least 50 | 61.4 | 58.2 | 58.2 | 62.2 | 59.9 | 62.7 | 58.9 |
| OTA1 phase margin (deg) | at least 60 | 82.5 | 80.0 | 80.1 | 82.5 | 81.4 | 82.6 | 80.8 |
| OTA1 CM loop phase margin (deg) | at least 45 | 55.2 | 74.7 | 75.5 | 60.6 | 67.7 | 68.6 | 73.2 |
| OTA2 phase margin (deg) | at least 60 | 79.3 | 74.9 | 74.9 | 79.3 | 77.2 | 79.3 | 76.2 |
| OTA2 CM loop phase margin (deg) | at least 45 | 63.7 | 83.4 | 84.7 | 66.9 | 74.4 | 77.1 | 81.3 |
| Wrap sequence, worst charge per cycle (units) | goal at most 0.25 | 0.030 | 0.017 | 0.013 | 0.011 | 0.009 | 0.013 | 0.009 |
| Wrap sequence, OTA1 peak in phase 1 (V) | goal at most 0.46 | 0.358 | 0.223 | 0.255 | 0.438 | 0.346 | 0.240 | 0.226 |
| Ladder, worst threshold error (mV) | goal at most 1.0 | 0.072 | 0.072 | 0.060 | 0.066 | 0.066 | 0.066 | 0.066 |
| Clock non-overlap (ns) | goal at least 0.15 | 0.45 | 0.27 | 0.27 | 0.33 | 0.33 | 0.37 | 0.37 |
| ph1d after ph1 (ns) | goal at least 0.5 | 0.96 | 0.88 | 0.88 | 0.82 | 1.00 | 0.82 | 1.01 |
| Comparator decision after lat, 1 mV overdrive (ns) | goal at most 1.0 | 0.66 | 0.32 | 0.33 | 0.46 | 0.42 | 0.46 | 0.42 |

The thinnest margins are OTA1's CM phase margin at ss with bcs passives in the cold (55.2 deg against 45) and
OTA1's peak in the wrap sequence at sf in the cold (0.438 V against the goal of 0.46 V). The run took 7 minutes
of wall time with three simulations at a time.

## Chopped quantizer

The sixteen comparators share one bus (cyp, cyn) behind the y swap, and the ladder's two ends are driven by
inverters supplied from vrefp and vrefn. The selector registers a pseudo-random sign, chop, on clks (a 15-bit
LFSR, x^15 + x^14 + 1, seeded at reset only), and XORs the comparators' outputs with it ahead of bubble
correction. While chop is set the bus is crossed (cyp from yn, cyn from yp) and the ladder's ends are swapped,
so every comparator sees its input and its threshold with the opposite sign and its decision inverts exactly.
A comparator's own offset, preamp and latch, then changes sign with chop and becomes noise that the NTF shapes.
Errors of the ladder itself are reflected through the same resistors, change sign with their threshold and stay
static, so the ladder units are 4 x 3.86 um (four times the first cut's area, 268 ohm each), and the ladder's
centre is tied to vcm so that its common mode settles in 0.5 ns after a swap.

The selector registers the next sign, chop_next, beside chop on clks, and the sign latch (cells/signlatch.spice)
passes it to the y swap and the ladder drivers once every comparator has decided and its set-reset latch holds the
decision, 0.8 to 1.8 ns after lat over the corners. The latch is enabled by ph2 and a delayed copy of ph2, with ph2
on the device next to its output, so it closes as phase 2 falls, 0.1 to 0.3 ns ahead of clks. The taps and the bus
then have the rest of phase 2 and the whole of phase 1 to settle, and the XOR still undoes each decision with the
sign it was made under. The swap runs only when the sign changes. The old pair opens at once, the bus pair is
shorted for 0.2 to 0.7 ns so that the inverted bus charge is not dumped on OTA2, and the new pair closes about 1 ns
after the sign. While the sign latch's output and a delayed copy of it differ, a PMOS switch in every comparator
shorts the preamp's outputs (0.4 to 1.0 ns), so the preamps do not swing through the swap and their input pairs draw
little gate charge from the taps. The preamp loads are 20 kOhm, which halves the outputs' recovery time against the
first cut's 40 kOhm. The switches are bootstrapped NMOS devices of 150 ohm at tt and 230 ohm at ss_cold. In reset the
pairs open and the bus is shorted in phase 2 only, which charges every boost capacitor before its switch first
closes, while the straight pair holds the bus on OTA2 in phase 1.

### Wrap trim

The net wrap error has a systematic part and a random part. Against the step of the array's own sixteen units in a
transient of the drawn cell, each carry brings +0.026 to +0.031 unit too much over the corners, and Cw's random
mismatch against the array adds about 0.007 unit σ (`signoff sim signoff/dsm.toml model` at 5f62033, plain runs and
ten samples at each corner). Cw is therefore trimmed once a die, and the start-up trim takes out both parts. The
systematic part takes about twelve of the trim's fifteen steps on the side that it uses, so three to five dice in
ten reach the end code -15 and keep up to 0.013 unit. A 1.35 um cmim on each wrap top plate (about 3.3 fF with
its wiring) has its bottom plate switched with the wrap group: to the middle of a small rppd ladder while the wrap
plate is at vrefn, and to a tap of that ladder while it is at vrefp. Each carry then adds a signed charge that the
tap sets. Sixteen 1.17 kOhm units of about 18 mV a step lie between two longer end units, and trim4 swaps the
ladder's ends between the references, so one 16-to-1 tree of transmission gates serves both signs. The code is
static and comes from a register outside the IP.

| Port | Direction | Description |
|---|---|---|
| trim4 | input | sign; 0 makes Cw act larger |
| trim3 to trim0 | input | magnitude, 0 to 15 steps |

The codes 00000 and 10000 both leave the trim plates still, and every testbench ties the trim to zero. The code is
chosen at start-up from what a die gives the modem's DSP, its output codes and the selector's carries (which the
codes also fix from reset), at two probe codes with a 0.03 FS DC input (`model/trim.py`, doc/model.md, Cw trim).
Every model run, plain or sampled, is trimmed by that measurement before its tone records.

## Real-number model

The model (doc/model.md) updates once a clock period: OTA1's summing node as a charge balance with Cs, the
sixteen unit capacitors and Cw of the sample, each OTA with its DC transfer and its settling in phase 1, int2 as
the adder, the sixteen thresholds with their static errors and chopped offsets, and `rtl/selector.sv` itself in
the loop, so the element matching that is judged is the logic that is built. The `model` testbench
(benches/model.py) first simulates its blocks through the netlist that sign-off gives at the same corner and
sample: the OTAs' gain, DC transfer, transconductance, slew current and load; .noise of OTA1 and of the sampling
switch, turned into one white noise a sample at the input and one at the quantizer (an estimate from .noise,
because ngspice's devices are silent in transient); every capacitor of the extracted int1_sc by small-signal
analysis; the sixteen thresholds in both chop states through the real ladder, its drivers and the y swap at
OTA2's output common mode; the change of each threshold in a cycle whose sign changed and in a cycle whose code
stepped, from the quantizer testbench's own clocked deck; the carry cycles' own charge error from a short
transient; and the charge that int1_sc brings each cycle at zero input, from a 12-cycle transient of the cell
with its summing nodes held (doc/model.md, Idle charge). A sampled run simulates only the capacitors and the thresholds, and takes the rest from
`model/estimates.toml`, which `make estimates` writes from the plain runs of each corner. The net wrap error is the
carry cycles' error taken as an error of Cw, plus sixteen times Cw's ratio to the array less one. The carry errors
are read against the step of all sixteen array units in the same held-cell transient and scaled to the small-signal
array, so the model's Cw stands to its units as the drawn wrap group stands to the drawn array in transient, and the
bench also prints that net error from the transient alone. A project goal holds both within 0.003 unit at every
corner, and both miss it by about 0.03 unit (`signoff/pending`).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Carry errors against the array's transient step, scaled to the small-signal array, up and down (units) | +0.0223, -0.0223 | +0.0216, -0.0208 | +0.0218, -0.0204 | +0.0224, -0.0224 |
| Sixteen array units' transient step over their small-signal sum | 0.99826 | 0.99835 | 0.99831 | 0.99812 |
| Wrap group against the sixteen array units, small-signal | 1.00040 | 1.00028 | 1.00028 | 1.00056 |
| Net wrap error, the model's and against the transient step alike (units) | **+0.0287** | **+0.0256** | **+0.0255** | **+0.0314** |
| Trim step, and the smaller move of the two end codes (units) | 0.00236, 0.0347 | 0.00233, 0.0339 | 0.00234, 0.0337 | 0.00244, 0.0358 |
| Trim code of the plain run | -12 | -12 | -11 | -13 |
| Trim codes chosen over the 10 samples, dice on the end code, and the net wrap error they leave (units) | -15 to -9, 3, -0.0008 to +0.0114 | -15 to -9, 3, -0.0019 to +0.0088 | -15 to -9, 3, -0.0020 to +0.0087 | -15 to -10, 5, -0.0016 to +0.0129 |
| Idle charge of int1_sc a cycle (units) | -0.0216 | -0.0190 | -0.0192 | -0.0258 |
| Thresholds' change on a swap cycle and on a 3-code step, after the absorbed gain, rms (uV) | 0.9, 2.0 | 0.1, 0.6 | 1.1, 1.4 | 1.1, 3.6 |
| OTA1 settling time constant in phase 1 (ns) | 0.64 | 0.77 | 0.61 | 0.53 |
| Noise a sample referred to the input (uV rms) | 323 | 340 | 274 | 296 |
| CPU time of a plain run, and of a sampled run on average (CPU-minutes) | 3.73, 0.32 | 3.77, 0.37 | 3.74, 0.42 | 3.76, 0.37 |

The figures come from the plain and sampled runs of the model testbench in the clean-clone CI run of a6e0b2a, and
the sampled runs' CPU time is the mean over the ten samples of each corner. The plain runs took 5.5 to 5.7
CPU-minutes in the CI run of e49fa45 and 2.8 to 2.9 in that of 145f188, whose model is this one; the machine's
speed moves between runs (CPU list). The in-band noise estimate stays within the
architecture's budget of 7.1e-9 V^2 at every corner but ss_hot, where it is 7.2e-9 V^2, and OTA1's share is above
its 1.2e-9 V^2 at every corner. The static threshold error, which chopping leaves in place, misses its goal of
0.3 mV at ss_cold and ss_hot (signoff/pending). The swap-cycle and step-cycle changes of the thresholds are a few
microvolts once the swap runs in phase 2, against 0.49 mV rms on swap cycles with the swap in phase 1.

DEM modes and chopping were compared on the ten mismatch samples of tt from the CI run of e536890, on the design
before the phase 2 swap and the redrawn wrap group, and not rerun since (`make modes`, which
runs `model/modes.py` on their parameter files, 2^20 cycles, 699 kHz at -6 dBFS, one noise seed for all). Plain
DWA here has no charge difference and no wrap capacitor, and fixed units take the first v + 8 units.

| DEM | Chopping | SNDR mean (dB) | SNDR worst (dB) | SFDR mean (dBc) | SFDR worst (dBc) |
|---|---|---|---|---|---|
| NS-DEM | on | 64.4 | 64.2 | 91.9 | 88.4 |
| NS-DEM | off | 63.4 | 61.1 | 72.7 | 63.8 |
| plain DWA | on | 64.4 | 64.2 | 91.9 | 88.9 |
| plain DWA | off | 63.4 | 61.1 | 72.7 | 63.9 |
| fixed units | on | 63.4 | 62.8 | 73.2 | 69.8 |
| fixed units | off | 63.1 | 60.4 | 73.3 | 62.7 |

Chopping is what holds SFDR above 80 dBc: without it the comparators' own offsets (2.1 to 3.5 mV rms over the
40 samples) leave spurs near -64 dBc. With the samples' unit spread of 0.12 to 0.20 % and the trimmed wrap group,
plain DWA reaches the same SFDR as noise-shaping DEM in the model. Fixed units lose about 20 dB of SFDR.

SNDR and SFDR against input level on the plain run's parameters at tt (`make sweep`, `model/sweep.py`, 2^20
cycles, NS-DEM and chopping on):

| Input (dBFS) | SNDR (dB) | SFDR (dBc) | Worst spur (kHz) |
|---|---|---|---|
| -80 | -9.7 | 18.6 | 2175.4 |
| -70 | 0.2 | 28.6 | 2199.1 |
| -60 | 10.8 | 38.4 | 2196.1 |
| -50 | 20.6 | 49.1 | 2096.7 |
| -40 | 30.6 | 58.2 | 2140.9 |
| -30 | 40.5 | 68.9 | 1992.7 |
| -20 | 50.5 | 78.1 | 2121.0 |
| -12 | 58.6 | 86.3 | 2134.5 |
| -6 | 64.5 | 93.3 | 2077.4 |
| -3 | 67.6 | 95.0 | 2176.9 |
| -2 | 68.5 | 96.1 | 2139.3 |
| -1 | 69.6 | 98.1 | 2029.3 |

The dynamic range is full scale less the mean in-band noise of eight 2^20-point records at -70 dBFS with different
noise seeds. A line fitted through SNDR at several levels on one record moved with the record's length (74.0, 70.7
and 72.1 dB on 2^16, 2^18 and 2^20 points on the plain ss_cold parameters), because at low levels the loop falls
into idle tones near 2.1 MHz that the thermal noise estimate only partly breaks up, and one record's noise then
depends on its length and seed. With 10 mV of added noise at the quantizer, which breaks up the idle tones, every
record read within 0.7 dB of the others. The mean of eight records reads within 0.34 dB over records of 2^16 to
2^20 points and tones of 301, 699 and 1103 kHz at ss_cold, and within 0.22 dB at tt (doc/model.md, Measurement).
The sweep above is of the CI run of e536890 too, and was not rerun on this design.

### What sets SFDR

`make sfdr-budget` (`model/sfdr_budget.py`) reruns each corner's worst sample on 2^20 cycles with one source of
error removed at a time, by editing a copy of its parameter file, and trims every edited die by the start-up
measurement as the testbench does. The last row keeps the sample's code and cancels what that code leaves. The
table is of the parameter files of `signoff sim signoff/dsm.toml model --corner tt,ss_hot,ss_cold,ff_cold
--samples 10` at 5f62033, the first run with the carries read against the array's transient step. Its worst
samples are sample 7 at tt (91.5 dBc, net wrap error +0.0324 unit, +0.0036 of it random, trim code -14 leaving
-0.0007), sample 3 at ss_hot (89.5 dBc, +0.0310 unit, +0.0055 random, code -13 leaving +0.0007), sample 4 at
ss_cold (88.6 dBc, +0.0437 unit, +0.0182 random, code -15 leaving +0.0087) and sample 9 at ff_cold (92.5 dBc,
+0.0325 unit, +0.0012 random, code -13 leaving +0.0008). Each cell gives the SFDR in dBc, the worst spur (HD2, HD3
or its frequency) and the trim code.

| Source removed | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| none | 91.5 (2182.7 kHz, -14) | 89.5 (HD3, -13) | 88.6 (HD3, -15) | 92.5 (2169.5 kHz, -13) |
| net wrap error, systematic | 91.9 (2137.5 kHz, -1) | 91.3 (HD3, -3) | 91.1 (HD3, -8) | 92.8 (1990.4 kHz, +0) |
| net wrap error, random | 91.8 (2075.7 kHz, -12) | 91.6 (HD3, -11) | 88.4 (HD3, -11) | 93.9 (HD3, -13) |
| static thresholds beyond their gain | 93.6 (2183.8 kHz, -14) | 93.4 (2163.3 kHz, -13) | 89.8 (HD2, -15) | 92.6 (1907.1 kHz, -13) |
| swap-cycle and step-cycle thresholds | 93.2 (2101.5 kHz, -14) | 90.1 (HD3, -14) | 91.0 (HD2, -15) | 93.0 (2092.6 kHz, -13) |
| comparator offsets | 91.9 (2190.9 kHz, -14) | 92.3 (2167.1 kHz, -13) | 92.5 (2178.4 kHz, -15) | 92.4 (2088.1 kHz, -13) |
| unit mismatch | 91.8 (2034.4 kHz, -13) | 91.3 (2150.2 kHz, -14) | 91.5 (HD3, -15) | 93.2 (2169.0 kHz, -13) |
| noise | 93.3 (2188.3 kHz, -14) | 91.0 (HD3, -14) | 89.3 (HD3, -15) | 93.1 (2169.3 kHz, -13) |
| net wrap error and static thresholds beyond their gain | 92.7 (2134.7 kHz, +0) | 93.1 (2104.3 kHz, +0) | 89.9 (HD2, +0) | 93.1 (2142.1 kHz, +0) |
| net wrap error left after the trim | 92.9 (2144.7 kHz, -14) | 92.8 (2084.9 kHz, -13) | 90.7 (HD3, -15) | 93.8 (2154.4 kHz, -13) |

At -6 dBFS and 699 kHz the worst spur of the worst sample is the third harmonic at 2096.9 kHz at ss_cold and
ss_hot, and lies in the noise floor near the band edge at tt and ff_cold. The trim takes out the systematic wrap
error on every die whose net error lies within its range, about 0.035 unit, and three to five dice in ten lie
beyond it. At ss_cold the worst sample is one of those, on code -15 with +0.0087 unit left: without the
systematic part it reads 91.1 dBc at code -8, and with what code -15 leaves cancelled 90.7 dBc. No source alone
sets it, since without the random part, which brings it within the range, it still reads 88.4 dBc, and without
the static threshold error beyond its gain 89.8 dBc with HD2 as its largest spur. At ss_hot the worst sample is
within the range and reads 91.3 dBc without the systematic part. A change of 0.02 dB in the tone's level moves one
sample's reading by up to 1.5 dB, so differences of a dB or two between rows are within that scatter. With the
carries read against the small-signal units the worst samples read 92.0, 91.2, 88.5 and 91.9 dBc (clean-clone CI
run of e49fa45), and before the trim the worst sample at ss_cold read 85.1 dBc (clean-clone CI run of 61a8338).

## Layout

`make layout` runs `layout/draw.py`, which makes each of the kit's device PCells (sg13_lv_nmos, sg13_lv_pmos,
cap_cmim) once through KLayout's Python module and places and wires them with gdstk. It writes
`build/gds/ota.gds` and `build/gds/int1_sc.gds`; no GDS is committed. Transistors stand in rows on one
baseline. Each device's even and odd source-drain strips are joined on Metal2 bars above and below its active
area, and its gate fingers on a poly bar below. Every bar drops on its own slot to its net's Metal4 track in a
bus beside the row, on Metal3 from an NMOS row and on Metal5 from a PMOS row, so the two rows' drops never meet.
No router is involved.

The OTA is one NMOS row, a bus of 25 tracks and one PMOS row. The NMOS row has a substrate tie along its bottom
and another along its top, so that every part of its 20 um fingers lies within 20 um of a tie (the kit's latch-up
rule LU.b); each PMOS well has its tie along its top. Each matched pair is split into unit devices in
ABBA order: the input pair (ABBA ABBA, with a shorted dummy at each end, in a well of its own on the tail), the
folding sinks, sense devices, NMOS cascodes and boosters, the PMOS loads, cascodes and booster sources. The
CMFB replica and sense devices stand beside the sinks, and the two feed-forward capacitors are mirrored at the
left end. The bus puts the p-side nets below vcm and the n-side nets above it in mirror order.

int1_sc holds its 64 units in an 8 by 8 array inside a ring of 36 dummy units, whose plates are joined and tied
to vss. The columns are ordered ap, an, wp, wn, wn, wp, an, ap (array and wrap units of the positive and
negative sides), so each group's centroid is the array's. Each array unit's bottom plate runs on its own track
to its slice. The 16 slices (latch and drivers, the subcircuit int1_slice) are one cell, placed in unit order
along the array's lower edge, with the phase, reference and supply tracks running through every slice. Cs and
Cf1 of the two sides are mirrored about the array's axis. The switches, bootstrapped switches, phase inverters
and wrap latch stand in two rows below the slices, with the p side mirroring the n side. The wrap trim's ladder,
tap tree, end drivers and code inverters (`layout/int1_trim.py`) form one block below those rows, tied straight
up into the core, and each trim capacitor sits on its own lane under its wrap bus.

| Cell | Size (um) | Checks | Extracted wiring (fF) |
|---|---|---|---|
| ota | 251 x 50 (12,537 um2) | no DRC error in the kit's deck, LVS match (297 transistors extracted, 30 devices once their fingers are joined), capacitance extracted (clean-clone CI run of a6e0b2a), every active part within 20 um of a tie (`make latchup`) | 977.9 (CI run of a6e0b2a) |
| int1_sc | 234 x 249 (58,346 um2) | no DRC error in the kit's deck, LVS match (482 transistors extracted, 402 devices once joined), capacitance extracted (clean-clone CI run of a6e0b2a), every active part within 20 um of a tie (`make latchup`) | 4,208 (CI run of a6e0b2a) |

![ota layout](doc/ota_layout.png)

![int1_sc layout](doc/int1_sc_layout.png)

The pictures are written by `make layout-plots` (doc/layout_plots.py) from the built GDS. Each cell has a
configuration of kind analog, `signoff/ota.toml` and `signoff/int1_sc.toml`, with DRC, LVS, extraction and one
row on the cell alone at the four corners. The OTA's testbench biases it from its own kit devices and a 20 uA
bench current. The int1_sc testbench holds the summing nodes at vcmi and prints the charge of each cycle of a
short code sequence, in units of the kit's 40 fF cmim times the references at the cell. Its row bounds the
worst cycle after the common unit gain and the constant charge a cycle, which the loop absorbs. The
extraction makes every unit about 1.5 % larger than the kit's cmim alone (0.6 fF of fringe from each top plate
to its bottom plate's rim) and Cs 1.1 % larger. A planted fault drops one unit of the positive wrap group from
the drawing, and LVS catches it.

The cells' own rows in the clean-clone CI run of a6e0b2a, at tt / ss_hot / ss_cold / ff_cold: the OTA alone gains
64.5 / 60.2 / 62.4 / 67.1 dB (at least 50), and int1_sc's worst cycle after the unit gain and the constant charge
is 0.029 / 0.026 / 0.025 / 0.035 unit (at most 0.05; 0.023 to 0.026 before the trim, CI run of e536890). The wrap
plates of each column are joined on Metal4 below the plates, and one unit of each wrap group is drawn 5.025 um long
instead of 5.11 um, which takes back the rest of the coupling that the group's wiring adds to its top plates beyond
the array's, net of the carry cycles' own charge, against the array's small-signal units (doc/failures.md, Layout
of the first integrator). Against the step of the array's own sixteen units in transient the group is +0.026 to
+0.031 unit large, and the trim takes that out (Wrap trim). The
extraction couples the boosted gate of the positive input switch to the positive wrap top plate with 0.66 fF,
against 0.04 fF on the negative side, so the cell brings -0.019 to -0.026 unit a cycle at zero input, an offset of
about 0.02 code (doc/model.md, Idle charge). The model takes it. The wiring that causes it is not changed yet.

## Use

The modulator runs at the levels below, which every testbench applies. The references and common modes come
from outside the IP, each through 5 ohm in the modulator testbench, and the top level decouples each of them
on chip with four 40 by 40 um cmim plates (about 9.6 pF). Other levels put the ladder, the comparators' input pairs or the OTAs outside
their ranges.

| Port | Level | Use |
|---|---|---|
| vdd, vss | 1.08 to 1.32 V, 0 V | supply |
| vrefp | 0.85 V | positive reference: array and wrap drivers, ladder end |
| vrefn | 0.25 V | negative reference: array and wrap drivers, ladder end |
| vcm | 0.55 V | input and output common mode, ladder centre |
| vcmi | 0.30 V | summing nodes' common mode, the OTAs' input common mode |
| ibias | 20 uA from vdd into the pin | bias reference |
| vinp, vinn | common mode 0.55 V, differential full scale vrefp - vrefn = 0.6 V peak | input, through 50 ohm a side in the testbenches |
| clk | 70.4 MHz, 50 % duty, 0 to vdd | sampling clock, through 50 ohm with 50 ps edges in the testbenches |
| rst | high for the first 10 cycles after the supplies | resets the integrators and the selector |
| trim4 to trim0 | static, 0 or vdd | Cw trim code (Wrap trim) |

A code of +8 balances a differential input of +0.6 V, so -6 dBFS is a sine of 0.3 V peak differential.

The drawn cells, their extraction with each transistor's parallel fingers joined (the netlists that the
modulator's configuration simulates), and their pictures in `doc/`:

    make layout
    make extract
    make layout-plots
    make latchup

`make latchup` (`layout/latchup.py`) measures each part of every active area of both cells against the kit's
latch-up rules LU.a and LU.b: within 20 um of its well's tie or of a substrate tie. The kit's KLayout deck, which
sign-off runs, flags only an active area that lies wholly out of reach; tests/test_latchup.py runs the part-by-part
check on freshly drawn cells and on a planted fault that leaves out the OTA's upper substrate tie.

The modulator on transistors with the extracted first integrator at the typical corner (33.2 CPU-minutes with the
agreement model in the CI run of a6e0b2a, 28.6 in that of 145f188 and 51 in that of e49fa45, as the machine's speed
moved):

    make modulator

The real-number model, and its longer records on the parameter files of the last sign-off run, outside CI:

    make model
    make modes
    make sweep
    make sfdr-budget

The per-corner estimates that the model's sampled runs take from its plain runs (`model/estimates.toml`,
written by `model/estimates.py`):

    make estimates

The tests of the measurement code and the model:

    make test

Each block's shortest testbench at the crossed corners, outside CI (not rerun since the chopped quantizer):

    make crossed

The whole sign-off is `bash .ci/run`, which installs the Python packages, builds the co-simulation library,
the selector testbench, the model and the layouts from source, runs the tests, prints the open items of
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Tools

The project needs ngspice 45 with the XSPICE code models and d_cosim, Verilator, Icarus Verilog, Yosys, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, KLayout's module and pytest. The layout script runs
in the Python that has KLayout's module (`$PYTHON_EXE`), with gdstk installed there from PyPI. Sign-off's drawn
checks use KLayout with the kit's DRC deck, and Magic and Netgen for extraction and LVS. `make extract` takes
Magic's netlists from `signoff extract` and joins each transistor's parallel fingers as one device of m fingers
(`layout/merge_fingers.py`); the modulator's configuration simulates those, which signoff matches against the
schematics. The fingers of a joined device share one mismatch draw. No sampled run of that configuration reads
the OTAs' or int1_sc's transistor mismatch: its sampled runs read the capacitors by small-signal analysis and the
comparators, which are schematics. Sign-off is the
machine's `signoff` command, which judges every row of the specification at each corner. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, and that list is printed by CI.

## CPU list

Measured in the clean-clone CI run of a6e0b2a above, on 8 cores, with nothing else running on the machine. The
figures of the modulator testbenches and of the model's runs are the CPU time that they report; the others are the
wall time of each single-threaded run, read from its run folder.

| Runs | Count | CPU-minutes |
|---|---|---|
| modulator, 200 cycles at +0.5 FS, extracted first integrator, with the agreement model | 4 corners | 31.9 to 33.4 each, and 0.50 to 0.55 for the agreement |
| modulator at -0.5 FS, 40 cycles after reset | 4 corners | 7.8 to 8.6 each, 32.9 in all |
| model, plain runs | 4 corners | 3.7 to 3.8 each |
| model, sampled runs | 10 samples at each of 4 corners | 0.37 on average, 0.52 at most, 29.7 in all with the plain runs |
| comparator offset and delay | 30 samples at each of 4 corners, and 4 plain runs | 0.14 a run on average, 0.27 at most, 16.9 in all |
| wrap sequence | 4 corners | 3.3 to 3.7 each, 14.2 in all |
| quantizer, swap settling | 4 corners | 1.5 to 1.7 each, 6.4 in all |
| clock generator | 4 corners | 0.6 |
| ota1, ota2, ladder | 4 corners each | 0.2 |
| selector bench in Icarus | 1 | 0.04 |
| faults (three, after the rows) | 3 | 4.9 minutes of wall time |
| CI as a whole | | 245.9: user and system time on the machine from start to end |
| CI wall time | | 42 minutes, as printed by .ci/run |

The four modulator runs start first and set the wall time, and the int1_sc and OTA configurations run beside them.
CI is within the architecture's budgets of 400 CPU-minutes and 75 minutes on 8 cores. The machine's speed moves
between runs: the same benches took 212.7 CPU-minutes and 38 minutes in the CI run of 145f188 (modulator 27.2 to 28.5
CPU-minutes a corner), and 409.2 CPU-minutes and 68 minutes in that of e49fa45 (modulator 49.7 to 51.2), so a run on
a slow day would reach the CPU budget. Two changes brought CI from
102 minutes and about 560 CPU-minutes to the run of e49fa45 (doc/failures.md, Simulation time): the modulator's
configuration simulates the extraction with each transistor's fingers joined, and the modulator deck sets ngspice's
trtol to 3 where the selector's XSPICE devices would cut it to 1, with gear integration. On a machine with 2 cores
these runs would take about 123 minutes at this run's speed (245.9 CPU-minutes over two cores; an estimate, not a
run), past CI's limit of 120 minutes.
