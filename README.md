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
and rppd. The integrators and the top level are netlists of these cells in `levels/`. The selector is
synthesisable SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Verilator. The
testbenches are in `benches/`, the sizing tables in `sizing/`, and the measurement code in `measure/`.

## Results

Every figure below is from the schematic (no block is drawn yet), with junction areas and estimated wire
loads on every cell. The figures come from one run of `.ci/run` on a clean clone with an empty HOME on
2026-12-20, of commit 395cfe0, which ended SIGNOFF OPEN: every item that failed stands in `signoff/pending`
(the model's rows and the selector's flow rows, not built yet). Limits are the specification's; rows marked
goal are the project's own, and each goal holds at every corner.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Mean code error, 200 cycles at +0.5 FS, whole modulator (FS) | at most 0.02 | 0.0019 | 0.0013 | 0.0013 | 0.0031 |
| Mean code error, 40 cycles at -0.5 FS after reset (FS) | goal at most 0.02 | 0.0031 | 0.0031 | 0.0031 | 0.0125 |
| Standard deviation of the 200 codes at +0.5 FS | goal at most 1.2 | 0.72 | 0.87 | 0.73 | 0.91 |
| Settling error of y at the latch instant, rms (LSB) | goal at most 0.1 | 0.009 | 0.040 | 0.029 | 0.033 |
| Settling error of y at the latch instant, worst (LSB) | | 0.018 | 0.090 | 0.076 | 0.052 |
| Power, supply and references (mW) | at most 10 at tt | 8.09 | 6.61 | 6.32 | 9.84 |
| Second summing node common mode at the end of the run (V) | goal 0.2 to 0.4 | 0.294 | 0.314 | 0.316 | 0.271 |
| OTA open-loop gain, CMFB closed (dB) | at least 50 | 64.1 | 59.7 | 61.4 | 66.8 |
| OTA1 phase margin, loop gain with the integrator's network (deg) | at least 60 | 81.9 | 81.7 | 82.6 | 82.0 |
| OTA1 CM loop phase margin (deg) | at least 45 | 67.0 | 66.2 | 57.2 | 68.9 |
| OTA2 phase margin (deg) | at least 60 | 78.2 | 77.7 | 79.4 | 78.6 |
| OTA2 CM loop phase margin (deg) | at least 45 | 71.8 | 73.7 | 65.5 | 73.9 |
| OTA output common mode (V) | | 0.553 | 0.537 | 0.540 | 0.567 |
| OTA supply current, one OTA (mA) | | 2.68 | 2.43 | 2.36 | 2.96 |
| OTA transconductance (mS) | | 10.2 | 8.7 | 10.6 | 12.3 |
| Comparator offset sigma, centre taps, 30 samples (mV) | at most 8 | 3.53 | 3.58 | 3.31 | 3.51 |
| Comparator offset sigma, outermost taps, 30 samples (mV) | project row, at most 8 | 3.34 | 3.53 | 3.12 | 3.19 |
| Comparator decision after lat, 1 mV overdrive (ns) | goal at most 1.0 | 0.32 | 0.57 | 0.68 | 0.20 |
| Comparator power, one comparator (uW) | | 81 | 67 | 60 | 97 |
| Wrap sequence, worst charge per cycle (units) | goal at most 0.25 | 0.005 | 0.032 | 0.027 | 0.019 |
| Wrap sequence, OTA1 peak output in phase 1 (V) | goal at most 0.46 | 0.17 | 0.31 | 0.39 | 0.34 |
| Wrap sequence, x1 at the end of phase 1 against its held value (units) | stretch, at most 0.1 | 0.006 | 0.032 | 0.024 | 0.011 |
| Ladder, worst threshold error (mV) | goal at most 1.0 | 0.066 | 0.060 | 0.060 | 0.072 |
| Clock non-overlap (ns) | goal at least 0.15 | 0.28 | 0.44 | 0.45 | 0.18 |
| ph1d after ph1 (ns) | goal at least 0.5 | 0.77 | 1.17 | 0.96 | 0.52 |
| Phase 1 and phase 2 widths (ns) | | 6.66, 6.65 | 6.39, 6.39 | 6.39, 6.40 | 6.81, 6.80 |
| Selector bench, failed checks in 5,198 cycles | 0 | 0 | | | |
| Selector outputs unknown after reset in Icarus | 0 | 0 | | | |
| Model SNDR, SFDR and agreement | | not built | | | |

The phase margin is read on the loop gain beta times A, with the integrator's feedback network and load
in place, at its unity crossing (beta is 0.14 for OTA1 and 0.44 for OTA2). The comparator offsets are the
sigma of 30 mismatch samples with fixed seeds at each corner, each trip point found in one clocked transient.
The settling error of y is the difference between the quantizer input when the comparators latch and its
value late in phase 2, where OTA2 holds it, in the quantizer's 37.5 mV LSB.

After the first cycles from reset the codes at +0.5 FS stay within 3 to 5 at tt and ff_cold and within 2 to 6
at the slow corners, in a pattern of threes, fours and fives. The period-4 limit cycle that the first landing
showed at the slow corners (codes -1 to 8 at ss_hot, standard deviation 2.96) is gone. Its causes were the
late arrival of Cs's charge at OTA1 and the switches in the feed-forward path of x1 (doc/failures.md).

![output codes](doc/modulator_codes.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER ...` from that run's modulator folders at tt and
ss_hot.

### Crossed corners

Each block's shortest testbench was run once at the crossings of the specification's ranges that the four
locked corners leave out, with `make crossed` (configuration `crossed/crossed.toml`, which CI does not run),
on the tree of commit 1ae8ae3, schematic. Every row and goal held, and the run ended SIGNOFF PASS. Passives are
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

## Use

The modulator on transistors at the typical corner (about 32 CPU-minutes):

    make modulator

The tests of the measurement code:

    make test

Each block's shortest testbench at the crossed corners, outside CI:

    make crossed

The whole sign-off is `bash .ci/run`, which installs the Python packages, builds the co-simulation library
and the selector testbench from source, runs the tests, prints the open items of `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## Tools

The project needs ngspice 45 with the XSPICE code models and d_cosim, Verilator, Icarus Verilog, Yosys, the
IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib, and pytest. Sign-off is the
machine's `signoff` command, which judges every row of the specification at each corner. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`, and that list is printed by CI.

## CPU list

Measured in the run above on 8 cores, where up to eight single-threaded simulations shared the machine. The
figures of the two modulator testbenches are the CPU time that they report, and the others are the wall time
of each single-threaded run.

| Runs | Count | CPU-minutes |
|---|---|---|
| modulator, 200 cycles at +0.5 FS | 4 corners | 31.3 to 33.7 each, 128.4 in all |
| modulator at -0.5 FS, 40 cycles after reset | 4 corners | 7.4 to 8.1 each, 30.9 in all |
| comparator offset and delay | 30 samples at each of 4 corners, and 4 plain runs | 0.12 a run on average, 0.17 at most, 15.1 in all |
| wrap sequence | 4 corners | 2.0 to 2.5 each, 8.8 in all |
| clock generator | 4 corners | 0.7 |
| ota1, ota2 | 4 corners each | 0.3 |
| selector bench in Icarus | 1 | 0.1 |
| planted faults | 2 | 0.1 |
| build and tests | 1 | 1 |
| CI as a whole | | 185 (user and system time of the whole run) |
| CI wall time | | 36 minutes |

The four modulator runs start first and set the wall time, about one modulator corner plus the build. The
specification aims CI at 30 minutes. A 200-cycle transistor run of the whole modulator takes about 31
CPU-minutes a corner on one core, almost all of it in the PSP model's evaluation, so CI stays about 6 minutes
above that aim on 8 cores. On a machine with 2 cores the same 185 CPU-minutes would take more than 90 minutes,
within CI's limit of 120 minutes but past the 75 that the project allows itself.
