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

RESULTS_TABLE

## Use

The modulator on transistors at the typical corner (about MODULATOR_MINUTES CPU-minutes):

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

CPU_TABLE
