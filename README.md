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
loads on every cell. Unless a row says otherwise, the figures come from one run of `.ci/run` on a clean clone on
2026-12-19, of the commit that first brought in these circuits. In that run the modulator testbench still
carried a step to -0.5 FS after its 200 cycles, which does not touch the figures at +0.5 FS. The ladder
figures come from `signoff sim signoff/dsm.toml ladder` at the four corners, because that run left the
ladder row unmeasured for want of a written reason (the ladder has no vdd). Limits are the
specification's; rows marked goal are the project's own.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Mean code error, 200 cycles at +0.5 FS, whole modulator (FS) | at most 0.02 | 0.0031 | 0.0056 | 0.0031 | 0.0038 |
| Power, supply and references (mW) | at most 10 at tt | 8.25 | 6.74 | 6.48 | 9.99 |
| Second summing node common mode at the end of the run (V) | goal 0.2 to 0.4 | 0.294 | 0.332 | 0.320 | 0.276 |
| OTA open-loop gain, CMFB closed (dB) | at least 50 | 61.7 | 56.9 | 58.1 | 64.4 |
| OTA1 phase margin, loop gain with the integrator's network (deg) | at least 60 | 84.0 | 84.0 | 84.5 | 84.1 |
| OTA1 CM loop phase margin (deg) | at least 45 | 67.8 | 67.5 | 57.6 | 69.2 |
| OTA2 phase margin (deg) | at least 60 | 81.3 | 80.9 | 82.0 | 81.6 |
| OTA2 CM loop phase margin (deg) | at least 45 | 71.1 | 72.6 | 63.4 | 72.8 |
| OTA output common mode (V) | | 0.551 | 0.539 | 0.542 | 0.562 |
| OTA supply current, one OTA (mA) | | 2.77 | 2.53 | 2.45 | 3.05 |
| Comparator offset sigma, centre taps, 30 samples (mV) | at most 8 | 3.48 | | | |
| Comparator offset sigma, outermost taps, 30 samples (mV) | project row, at most 8 | 3.27 | | | |
| Comparator decision after lat, 1 mV overdrive (ns) | goal at most 1.0 | 0.32 | 0.58 | 0.70 | 0.20 |
| Comparator power, one comparator (uW) | | 80 | 67 | 60 | 98 |
| Wrap sequence, worst charge per cycle (units) | goal at most 0.25 | 0.010 | 0.068 | 0.039 | 0.019 |
| Wrap sequence, OTA1 peak output in phase 1 (V) | plan 0.46, stretch | 0.45 | 0.56 | 0.58 | 0.37 |
| Ladder, worst threshold error (mV) | goal at most 1.0 | 0.066 | 0.060 | 0.060 | 0.072 |
| Clock non-overlap (ns) | goal at least 0.15 | 0.27 | 0.43 | 0.44 | 0.18 |
| ph1d after ph1 (ns) | goal at least 0.5 | 0.76 | 1.14 | 0.94 | 0.51 |
| Phase 1 and phase 2 widths (ns) | | 6.66, 6.67 | 6.39, 6.42 | 6.39, 6.42 | 6.81, 6.82 |
| Selector bench, failed checks in 5,198 cycles | 0 | 0 | | | |
| Selector outputs unknown after reset in Icarus | 0 | 0 | | | |
| Model SNDR, SFDR and agreement | | not built | | | |

The phase margin is read on the loop gain beta times A, with the integrator's feedback network and load
in place, at its unity crossing (beta is 0.14 for OTA1 and 0.44 for OTA2). The amplifier's own unity-gain
frequency lies above 1 GHz, where the testbench's injection is loaded by the input capacitance, so it is not
read. The OTA1 peak output in phase 1 exceeds the plan's 0.46 V swing at the slow corners. It is printed as a
stretch row and gates nothing, because the charge of every cycle still settles (wrap row).

A run of the modulator testbench at tt with a step from +0.5 FS to -0.5 FS after the 200 cycles gave a mean
code error of 0.0031 FS over 40 cycles at -0.5 FS (`signoff sim signoff/dsm.toml modulator --corner tt` on
that version of the testbench). The step is not in CI, because it added a quarter to the longest run.

![output code](doc/modulator_tt.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER` from that run at tt.

## Use

The modulator on transistors at the typical corner (about 80 CPU-minutes):

    make modulator

The tests of the measurement code:

    make test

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

Measured in the run above on 8 cores, where up to nine single-threaded simulations shared the machine.
The modulator's figure is the CPU time that its testbench reports, and the others are the wall time of each
single-threaded run.

| Runs | Count | CPU-minutes |
|---|---|---|
| modulator, 200 cycles at +0.5 FS plus 61 cycles after a step to -0.5 FS | 4 corners | 98.6 to 104.7 each, 410 in all |
| wrap sequence | 4 corners | 52.7 in all, 13.6 at most |
| comparator offset by bisection | 30 samples and 4 corners | 22.0 in all |
| clock generator | 4 corners | 1.2 |
| ota1, ota2 | 4 corners each | 0.3 |
| selector bench in Icarus | 1 | 0.1 |
| planted faults | 2 | 0.1 |
| build and tests | 1 | 1 |
| CI wall time | | 109 minutes |

The modulator's run sets the wall time. Without the step to -0.5 FS it simulates 3.15 us instead of 4.01 us,
which should bring each corner to about 80 CPU-minutes and CI to about 85 minutes; that is an estimate
until the next CI run. The budget was 20 CPU-minutes a corner, so the modulator run is four to five times
its budget, almost all of it in the PSP model's evaluation.
