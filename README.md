# kolshapeadc

kolshapeadc is the receive modulator of an ADSL2+ modem front end in IHP SG13G2. It is a second-order,
17-level, fully differential switched-capacitor delta-sigma modulator that samples at 70.4 MHz and resolves
the 2.2 MHz downstream band at an oversampling ratio of 16. Feedback-DAC mismatch is kept out of the band by
noise-shaping element matching: a modulo-16 accumulator in thermometer form, partitioned data weighted
averaging over the even and odd units, the array's charge difference taken by the first integrator, and a
wrap capacitor that restores the 16 units lost at each accumulator wrap.

```
 vinp/vinn --[bootsw]--> int1: Cs, OTA1, Cf1 --x1--> int2: OTA2 sums x2 + u + 2 x1 --y/2--> 16 comparators --t--> selector
                            ^  16-unit array                ^ u and x1 feed-forward           ^ ladder taps          |
                            |  wrap capacitor                                                                          |
                            +--------------- sel[15:0], wlev, wcar (accumulator, carry, PDWA pointers) <--------------+
```

The analog blocks are hand-written SPICE subcircuits in `cells/`, one a file, on sg13_lv devices, cap_cmim
and rppd. The integrators and the top level are netlists of these cells in `levels/`. The first integrator's
two cells, the OTA and the switched-capacitor network int1_sc, are drawn by the gdstk script in `layout/`
from the kit's device PCells, and every testbench that uses them simulates their extracted netlists. The
selector is synthesisable SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Verilator. The
testbenches are in `benches/`, the sizing tables in `sizing/`, and the measurement code in `measure/`.

## Results

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-20, of commit
84cd784, which ended SIGNOFF OPEN: every item that failed stands in `signoff/pending` (the model's rows and the
selector's flow rows, not built yet), and the two drawn cells' own configurations ended SIGNOFF PASS. The last
column says which netlists a figure comes from. Extracted means the OTA and int1_sc as extracted from their
layouts with capacitance only, and the rest of the circuit as schematics with junction areas and estimated
wire loads. Limits are the specification's; rows marked goal are the project's own, and each goal holds at
every corner.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| Mean code error, 200 cycles at +0.5 FS, whole modulator (FS) | at most 0.02 | 0.0013 | 0.0025 | 0.0019 | 0.0006 | extracted |
| Mean code error, 40 cycles at -0.5 FS after reset (FS) | goal at most 0.02 | 0.0000 | 0.0000 | 0.0031 | 0.0063 | extracted |
| Standard deviation of the 200 codes at +0.5 FS | goal at most 1.2 | 0.73 | 0.73 | 0.70 | 0.76 | extracted |
| Settling error of y at the latch instant, rms (LSB) | goal at most 0.1 | 0.037 | 0.050 | 0.028 | 0.065 | extracted |
| Settling error of y at the latch instant, worst (LSB) | | 0.056 | 0.140 | 0.056 | 0.087 | extracted |
| Power, supply and references (mW) | at most 10 at tt | 8.47 | 6.93 | 6.66 | 10.28 | extracted |
| Second summing node common mode at the end of the run (V) | goal 0.2 to 0.4 | 0.293 | 0.313 | 0.311 | 0.267 | extracted |
| OTA open-loop gain, CMFB closed (dB) | at least 50 | 64.3 | 59.9 | 62.1 | 66.9 | extracted |
| OTA1 phase margin, loop gain with the integrator's network (deg) | at least 60 | 80.1 | 79.7 | 81.2 | 80.6 | extracted |
| OTA1 CM loop phase margin (deg) | at least 45 | 62.0 | 58.6 | 50.9 | 66.6 | extracted |
| OTA2 phase margin (deg) | at least 60 | 75.0 | 73.9 | 76.8 | 75.8 | extracted |
| OTA2 CM loop phase margin (deg) | at least 45 | 73.6 | 72.5 | 66.5 | 77.7 | extracted |
| OTA output common mode (V) | | 0.554 | 0.537 | 0.540 | 0.572 | extracted |
| OTA supply current, one OTA with its replica (mA) | | 2.81 | 2.55 | 2.48 | 3.10 | extracted |
| OTA transconductance (mS) | | 10.2 | 8.7 | 10.7 | 12.3 | extracted |
| OTA alone, gain with its own bias devices (dB) | project row, at least 50 | 64.5 | 60.2 | 62.4 | 67.1 | extracted |
| int1_sc alone, worst cycle after gain and constant charge (units) | project row, at most 0.05 | 0.044 | 0.042 | 0.042 | 0.047 | extracted |
| int1_sc alone, one unit's step against the kit's cmim (units) | | 1.015 | 1.014 | 1.014 | 1.017 | extracted |
| int1_sc alone, constant charge a cycle (units) | | -0.011 | -0.010 | -0.010 | -0.011 | extracted |
| Wrap sequence, worst charge per cycle (units) | goal at most 0.25 | 0.124 | 0.126 | 0.117 | 0.150 | extracted |
| Wrap sequence, OTA1 peak output in phase 1 (V) | goal at most 0.46 | 0.26 | 0.31 | 0.32 | 0.26 | extracted |
| Wrap sequence, x1 at the end of phase 1 against its held value (units) | stretch, at most 0.1 | 0.025 | 0.100 | 0.103 | 0.033 | extracted |
| Comparator offset sigma, centre taps, 30 samples (mV) | at most 8 | 3.53 | 3.58 | 3.31 | 3.51 | schematic |
| Comparator offset sigma, outermost taps, 30 samples (mV) | project row, at most 8 | 3.34 | 3.53 | 3.12 | 3.19 | schematic |
| Comparator decision after lat, 1 mV overdrive (ns) | goal at most 1.0 | 0.32 | 0.57 | 0.68 | 0.20 | schematic |
| Comparator power, one comparator (uW) | | 81 | 67 | 60 | 97 | schematic |
| Ladder, worst threshold error (mV) | goal at most 1.0 | 0.066 | 0.060 | 0.060 | 0.072 | schematic |
| Clock non-overlap (ns) | goal at least 0.15 | 0.28 | 0.44 | 0.45 | 0.18 | schematic |
| ph1d after ph1 (ns) | goal at least 0.5 | 0.77 | 1.17 | 0.96 | 0.52 | schematic |
| Phase 1 and phase 2 widths (ns) | | 6.66, 6.65 | 6.39, 6.39 | 6.39, 6.40 | 6.81, 6.80 | schematic |
| Selector bench, failed checks in 5,198 cycles | 0 | 0 | | | | RTL |
| Selector outputs unknown after reset in Icarus | 0 | 0 | | | | RTL |
| Model SNDR, SFDR and agreement | | not built | | | | |

The phase margin is read on the loop gain beta times A, with the integrator's feedback network and load
in place, at its unity crossing (beta is 0.14 for OTA1 and 0.44 for OTA2). The comparator offsets are the
sigma of 30 mismatch samples with fixed seeds at each corner, each trip point found in one clocked transient.
The settling error of y is the difference between the quantizer input when the comparators latch and its
value late in phase 2, where OTA2 holds it, in the quantizer's 37.5 mV LSB. The power at ff_cold passes 10 mW;
the specification states power at the typical corner alone.

### Extraction against schematic

The schematic figures were run with `signoff sim signoff/dsm.toml BENCH --corner C --schematic`, on the tree of
84cd784 for the modulator and the wrap sequence, and of 8aaf339 for the OTA testbenches (the two commits have
the same OTA). Each cell shows schematic / extracted.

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
steps (an estimate from these figures, not a run of its own); and the drawn wrap group's carry error is 0.04 unit.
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

## Layout

`make layout` runs `layout/draw.py`, which makes each of the kit's device PCells (sg13_lv_nmos, sg13_lv_pmos,
cap_cmim) once through KLayout's Python module and places and wires them with gdstk. It writes
`build/gds/ota.gds` and `build/gds/int1_sc.gds`; no GDS is committed. Transistors stand in rows on one
baseline. Each device's even and odd source-drain strips are joined on Metal2 bars above and below its active
area, and its gate fingers on a poly bar below. Every bar drops on its own slot to its net's Metal4 track in a
bus beside the row, on Metal3 from an NMOS row and on Metal5 from a PMOS row, so the two rows' drops never meet.
No router is involved.

The OTA is one NMOS row, a bus of 25 tracks and one PMOS row. Each matched pair is split into unit devices in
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
and wrap latch stand in two rows below the slices, with the p side mirroring the n side.

| Cell | Size (um) | Checks in the CI run of 84cd784 | Extracted wiring (fF) |
|---|---|---|---|
| ota | 251 x 50 (12,537 um2) | no DRC error in the kit's deck, LVS match (299 transistors extracted), capacitance extracted | 977 |
| int1_sc | 223 x 178 (39,599 um2) | no DRC error in the kit's deck, LVS match, capacitance extracted | 2,915 |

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

## Use

The drawn cells, and their pictures in `doc/`:

    make layout
    make layout-plots

The modulator on transistors with the extracted first integrator at the typical corner (about 39
CPU-minutes):

    make modulator

The tests of the measurement code:

    make test

Each block's shortest testbench at the crossed corners, outside CI:

    make crossed

The whole sign-off is `bash .ci/run`, which installs the Python packages, builds the co-simulation library,
the selector testbench and the layouts from source, runs the tests, prints the open items of
`signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Tools

The project needs ngspice 45 with the XSPICE code models and d_cosim, Verilator, Icarus Verilog, Yosys, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and pytest. The layout script runs
in the Python that has KLayout's module (`$PYTHON_EXE`), with gdstk installed there from PyPI. Sign-off's drawn
checks use KLayout with the kit's DRC deck, and Magic and Netgen for extraction and LVS. Sign-off is the
machine's `signoff` command, which judges every row of the specification at each corner. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, and that list is printed by CI.

## CPU list

Measured in the run above on 8 cores. The figures of the two modulator testbenches are the CPU time that they
report, and the others are the wall time of each single-threaded run. During that run four further
single-threaded simulations (the schematic modulator and wrap runs of the table above) shared the machine for
most of its 54 minutes, which slowed every simulation. The clean-clone run of 8aaf339, with the same extracted
OTA and a first integrator that differs only in the wrap latch's carry path, had the machine to itself: its
modulator runs took 37.5 to 39.8 CPU-minutes a corner, the whole run 44 minutes and 248 CPU-minutes.

| Runs | Count | CPU-minutes |
|---|---|---|
| modulator, 200 cycles at +0.5 FS, extracted first integrator | 4 corners | 46.0 to 48.2 each, 188.4 in all |
| modulator at -0.5 FS, 40 cycles after reset | 4 corners | 11.7 to 12.4 each, 48.6 in all |
| comparator offset and delay | 30 samples at each of 4 corners, and 4 plain runs | 0.18 a run on average, 0.26 at most, 21.7 in all |
| wrap sequence | 4 corners | 4.7 to 5.3 each, 19.9 in all |
| clock generator | 4 corners | 0.9 |
| ota1, ota2 | 4 corners each | 4.3 |
| selector bench in Icarus | 1 | 0.1 |
| planted faults of dsm | 2 | about 1 (ota1 at 4 corners after the patched layout is drawn) |
| int1_sc and ota configurations: DRC, LVS, extraction, one testbench at 4 corners, one fault | 2 | 3.7 for int1_cell, 0.2 for ota_cell, about 1 for the drawn checks |
| build, layout and tests | 1 | 1 |
| CI as a whole | | 281 (user and system time of the whole run) |
| CI wall time | | 54 minutes |

The four modulator runs start first and set the wall time, about one modulator corner plus the build. The
specification aims CI at 30 minutes. The extracted OTA holds each drawn finger as a transistor of its own, 299
where the schematic has 29, so a 200-cycle run of the whole modulator takes about 39 CPU-minutes a corner on an
idle core, against about 28 on the schematic. On a machine with 2 cores the same 250 to 280 CPU-minutes would
take more than two hours, past CI's limit of 120 minutes; CI needs 4 cores or more.
