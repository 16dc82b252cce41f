# Real-number model

The model is a SystemVerilog description of the modulator with one update a clock period, in real
numbers, built by Verilator. It carries the two integrators as charge balances on their summing nodes,
each OTA with its DC transfer and its settling in phase 1, the sixteen comparators with their static
threshold errors and chopped offsets, and the selector of `rtl/selector.sv` as it is, so the element
matching judged by the model is the logic that is built. Every value comes from a parameter file, which
the model bench fills from block simulations at the same corner and mismatch sample.

`make model` builds `build/model/dsm_model` from the files below (`verilator --binary`, part of
`make all`).

| File | Content |
|---|---|
| `model/model_params.sv` | package `model_params`: reads and checks the parameter file |
| `model/dsm_model.sv` | module `dsm_model`: integrators, quantizer and the `selector` instance |
| `model/dsm_bench.sv` | testbench: plusargs, input, clock, output codes |
| `model/run.py` | `write_params`, `read_params`, `run` |
| `model/modes.py` | DEM modes and chopping on the same parameter files |
| `model/trim.py` | `foreground`: the start-up measurement that sets the Cw trim |
| `measure/spectrum.py` | `coherent_frequency`, `analyse`, `dynamic_range`, `noise_dynamic_range` |

The block runs that fill the parameter file are under `model/` too, one file for each kind of block.
They use the measurement primitives of `measure/`, which imports nothing from `model/`.

| File | Block runs |
|---|---|
| `model/spice.py` | `simulate` (one ngspice batch run), `exposed`, reference levels |
| `model/capacitors.py` | `capacitors` (int1_sc), `int2_capacitors`, `summing_parasitic` |
| `model/charge.py` | `input_charge`: int1_sc's charge a cycle at zero input, and per volt of input and per unit |
| `model/amplifiers.py` | `ota`: gain, DC transfer, transconductance, slew current and load |
| `model/noise.py` | `noise`: the two noise estimates from .noise |
| `model/wrap.py` | `wrap_error` (carry transient and the wrap trim's step), `carry_errors_from_run` (modulator run) |
| `model/thresholds.py` | `measure`: static thresholds and chopped offsets, in an ngspice session |
| `model/phases.py` | `phases`: settling windows from the clock generator |
| `model/parameters.py` | `parameters`: every block run of a plain run |
| `model/agreement.py` | `agreement`: the model on the modulator run's input |
| `measure/ngspice.py` | `Session`, the interactive ngspice process that the threshold run and the comparator bench share |

## Timing

The model follows the transistor circuit's period n. The input u is differential in volts, and
u(t_n) is its value when the comparators latch at the end of phase 1.

| Event | First integrator | Second integrator | Quantizer and selector |
|---|---|---|---|
| end of phase 2 | Cs holds u_a[n] = u(t_n − T/2), and the wrap bottom plate sits at its waiting level (−vref if wlev is 1, +vref if 0) | Cs2 holds x1[n−1], and OTA2 holds y/2 with u_a[n] on Cuf | |
| clks | | | the selector registers sel[n], wcar, code and chop from t[n−1] |
| end of phase 1 | the array takes sel[n], the wrap plate moves on wcar, OTA1 settles for settle1_s | Cs2 dumps, Cx and Cuf see x1 and u(t_n), OTA2 settles for settle2_s | comparators decide t[n] |

An array unit's differential bottom plate is +vref when selected and −vref when not. The output code
v[n] is the selector's `code` less 8, registered one edge after the decision. The testbench also counts
the ones of t XOR chop, and a test holds the two equal.

## Equations

### First integrator

With noise-shaping DEM the array and Cf1 stay on the summing node, and Cs and Cw join it in phase 1
with their top plates coming from vcmi. e is the differential summing-node voltage, e0 its value in
phase 2, and x1 OTA1's differential output. Charge is conserved on the node from phase 2 to phase 1:

    Cf1 (e1 − x1[n]) + (ΣCu_i + Cp1 + Cs + Cw) e1
        = Cf1 (e0 − x1[n−1]) + (ΣCu_i + Cp1) e0 − Cs u_a[n] − Cw w_old + ΣCu_i (b_i,new − b_i,old) + Cw w_new + Q_wrap

w_old is the waiting level, and w_new equals −w_old on a carry and w_old otherwise. With e = 0 this is
Cf1 Δx1 = Cs u_a − ΣCu_i Δb_i − Cw Δw, so with Cs = 16 Cu a code of +8 balances u = +vref. Q_wrap is
the carry cycle's own error, `wrap_error_up_units` on a carry up and `wrap_error_down_units` on a carry
down, in units of 2 mean(Cu) vref. A positive error is extra feedback charge in the direction of a
positive code, and it lowers the mean code by the error times the carry rate. It is counted against the
charge of `cw_f` itself, so a Cw that differs from 16 small-signal units belongs in `cw_f`. The array's
own transient deficit against its small-signal units belongs in the error, which is read against the
array's transient step (Carry error, below).
Q_wrap also holds the Cw trim: a code k from −15 to +15 adds k `trim_step_units` mean(Cu) to Cw on
every carry, in every mode that uses the wrap, ideal included.

Every period the right-hand side also takes `idle_charge_units` times 2 mean(Cu) vref, the charge that
int1_sc brings at zero input with its selection held, in every mode but ideal. A unit's step counts as
positive, so a negative idle charge acts like a positive input and raises the mean code by its size in
codes (Idle charge, below).

At the end of phase 1 Cs and Cw leave the node with the charge of the unsettled e1. The rest stays on
Cf1, the array and Cp1, and OTA1 settles fully in phase 2, which gives the x1[n] that Cs2 samples and
that the next period starts from.

### Second integrator as the adder

Cx and Cuf stay on OTA2's summing node and on x1 and u in both phases, cross-coupled, and Cs2 joins the
node in phase 1 with its bottom plates at vcm:

    Cf2 (e2 − y/2) + (Cx + Cuf + Cs2) e2 + Cx x1 + Cuf u(t_n) = Q2 − Cs2 x1[n−1]

Q2 is the node's charge without Cs2, which holds through phase 2. With e2 = 0 this gives
y/2 = (Cs2 Σ_{m<n} x1[m] + Cx x1[n] + Cuf u(t_n)) / Cf2, that is (x2 + u + 2 x1) / 2 in full-scale
units. The loop's NTF is (1 − z⁻¹)² and its STF 2z^−½ − z^−3/2 + (1 − z⁻¹)².

### Amplifiers

Each OTA's output is x = F(−e), with F the DC transfer of the parameter file (piecewise linear and flat
beyond its ends). Its input axis is scaled about the zero-output point so that the slope there equals
the AC gain, because a DC sweep coarser than the gain's input range reads the gain low. The table's
offset stays. An OTA1 offset V_os (the input at which the table's output is zero) moves the modulator's
input by −2 V_os, because Cs and Cw take charge at −V_os from the node each cycle. Each balance is solved exactly on the piecewise-linear transfer.

Settling in phase 1 starts from the held output and aims at the balance's solution:

| | OTA1 | OTA2 |
|---|---|---|
| feedback factor β | Cf1 / (Cf1 + Cp1 + ΣCu_i + Cs + Cw) | Cf2 / (Cf2 + Cs2 + Cx + Cuf) |
| time constant τ | ota1_cload_f / (β ota1_gm_s) | ota2_cload_f / (β ota2_gm_s) |
| slew rate | ota1_islew_a / ota1_cload_f | ota2_islew_a / ota2_cload_f |
| time | settle1_s | settle2_s |

A step within the linear range Islew / (β gm) settles as exp(−t/τ). The part of a larger step beyond
it slews first, and the linear range then settles for the time that is left. OTA2's target uses x1 at
the end of OTA1's settling, so the two OTAs' settling is taken in sequence rather than together.

### Quantizer

Comparator k (k = 0 to 15) decides

    q_k = (y/2 > T_k + e_k + (1 − 2 chop) o_k) XOR chop,    T_k = (k − 7.5) vref / 16

with e_k the static threshold error (ladder and common mode) and o_k the comparator's own offset, both
in volts on the differential OTA2 output. Two more terms join e_k on their own cycles. On a swap cycle,
where chop at the decision differs from chop at the previous decision, `threshold_swap_v` is added, and on
a cycle where y has crossed m nominal thresholds since the previous decision, `threshold_step_v` times
m / `threshold_step_codes` is added. The step term is thus taken to grow in proportion to the number of
preamps that the step crosses, from the step at which it was measured. Both are zero unless measured,
which gives the model as it was before they existed, code for code. chop is the selector's output, and the selector undoes the
XOR. With chopping off the threshold keeps +o_k, and t is still inverted by chop so that the
selector's XOR cancels it.

### Noise

Devices are silent in a transient, so noise enters the model as two estimates from .noise runs, each
white and Gaussian from a seeded generator (splitmix64 and Box-Muller), the same for the same seed:

| Parameter | Added to | Covers |
|---|---|---|
| `noise_input_vrms` | u_a[n], Cs's sample | kT/C of Cs, Cw and the array drivers, OTA1 |
| `noise_quantizer_vrms` | y/2 at the latch | OTA2 and the comparators |

Each is the rms of one sample. White noise puts 1/16 of its power in band at OSR 16, so the
architecture's 7.1e-9 V² in band at the input is 337 µV a sample.

## Parameters

The file holds one `name = value` a line, with `#` comments, SI units and comma-separated lists. The
model stops with a message and a non-zero exit on a missing file, a missing or repeated name, an
unknown name, a list of the wrong length or a value that does not read as a finite number. `estimated`
names the parameters that a run takes as fixed estimates rather than from its own simulations. The
model bench (`benches/model.py`) fills the file from the block runs in `model/`.

| Name | Meaning | Source |
|---|---|---|
| `corner` | corner name | bench |
| `vref_v` | vrefp − vrefn | bench references |
| `cs_f`, `cf1_f`, `cw_f` | Cs, Cf1 and Cw, mean of the two sides | `capacitors`, extracted int1_sc |
| `cu_f` | 16 units, mean of the two sides' unit i | `capacitors`, extracted int1_sc with the sample's mismatch |
| `cp1_f` | summing-node parasitic, per side | `capacitors`, extracted int1_sc |
| `cs2_f`, `cf2_f`, `cx_f`, `cuf_f` | Cs2, Cf2, x1 and u feed-forward capacitors | int2_sc |
| `ota1_gain`, `ota2_gain` | DC differential gain, CMFB closed | `ota` |
| `ota1_in_v`, `ota1_out_v`, `ota2_in_v`, `ota2_out_v` | DC transfer, inputs rising | `ota` |
| `ota1_gm_s`, `ota1_islew_a`, `ota1_cload_f` and OTA2's | transconductance, slew current, load in phase 1 | `ota` |
| `settle1_s`, `settle2_s` | settling time in phase 1, OTA1's after ph1d | clock generator |
| `threshold_static_v` | 16 static threshold errors e_k | `thresholds.measure` |
| `threshold_offset_v` | 16 comparator offsets o_k | `thresholds.measure` |
| `threshold_swap_v` | 16 threshold changes on a swap cycle | `swap_and_step_errors` |
| `threshold_step_v`, `threshold_step_codes` | 16 threshold changes on a code step, and that step in codes | `swap_and_step_errors` |
| `wrap_error_up_units`, `wrap_error_down_units` | carry cycle's charge, scaled from the array's transient step to its small-signal sum, less Cw's own, in units | `wrap_error` |
| `trim_step_units` | change of the net wrap error for one step of the trim code, in units | `wrap_error` |
| `idle_charge_units` | charge a cycle at zero input with the selection held, in units, a unit's step positive | `input_charge`, extracted int1_sc |
| `noise_input_vrms`, `noise_quantizer_vrms` | noise a sample, estimates | `noise` (.noise) |
| `estimated` | names of fixed estimates | bench |

A run with a mismatch seed simulates only what mismatch moves, the capacitors and the thresholds. Every
other parameter of that run is a fixed estimate from `model/estimates.toml`, which holds the plain run of
the same corner (written by `model/estimates.py`, `make estimates`), and is listed under `estimated`.

| Measured in every sampled run | Fixed per corner, from the plain run |
|---|---|
| `cs_f`, `cf1_f`, `cw_f`, `cu_f`, `cp1_f` (with the plain run's OTA input capacitance) | second integrator's capacitors, both OTAs, settling windows, `idle_charge_units` |
| `threshold_static_v`, `threshold_offset_v` | `threshold_swap_v`, `threshold_step_v`, `threshold_step_codes` |
| | `wrap_error_up_units`, `wrap_error_down_units`, both noise estimates |
| trim code, from the start-up measurement on the sample | `trim_step_units` |

The swap-cycle and step-cycle changes come from settling of the ladder, its drivers, the sign latch and
the preamps, which mismatch hardly moves, and a clocked threshold search costs about 1 to 2.5
CPU-minutes, more than a whole sampled run. The plain run therefore runs the quantizer testbench's own
deck (`benches/quantizer.sp`) on the sign-off netlist once a corner, and `model/quantizer.py` reads each
threshold's pair difference when phase 1 ends against a settled cycle of the same sign and y. The swap
change is the mean of the two swap directions, and the step change is read on a step of three codes.
The model adds the swap change on every cycle whose sign differs from the previous decision's, and the
step change scaled by the number of nominal thresholds that y crossed since the last decision, over
three.

## Measurement

`measure/spectrum.py` reads a record of codes with a 4-term Blackman-Harris window, scaled so that a
tone reads its power in its peak bin. The tone must be coherent, and `coherent_frequency` picks the odd
bin nearest a target, which is prime to a power-of-two record. At 2^20 points 699 kHz becomes bin 10,411
(698.98 kHz), whose third harmonic lies in band at 2.097 MHz.

| Figure | Definition |
|---|---|
| `signal_dbfs` | tone's peak bin against a full-scale sine (peak 8 codes) |
| `sfdr_dbc` | tone less the largest in-band bin outside DC (bins 0 to 4) and the tone's main lobe (±4 bins) |
| `noise_dbfs` | those in-band bins summed and divided by the window's noise bandwidth (2.00 bins) |
| `sndr_db` | `signal_dbfs` less `noise_dbfs` |
| `dynamic_range` | full scale less the level at which a line through the SNDR points below −20 dBFS reaches 0 dB (`model/sweep.py`) |
| `noise_dynamic_range` | full scale less the mean in-band noise power of several records at one low level (the bench's `dr_db`) |

The quantization noise of an ideal second-order loop with a step of FS/8 at OSR 16 is
δ²/12 · π⁴/(5 OSR⁵) = 2.42e-8 FS², −73.15 dBFS against a full-scale sine's power, in agreement with the
architecture's −73.2 dBFS. The ideal model (`ideal=True`) reads −73.00 dBFS and an SNDR of 66.98 dB at
−6 dBFS on a 2^20-cycle record.

### Dynamic range

At −70 dBFS the loop falls into idle tones, strongest near 2.1 MHz. On the plain ss_cold parameters
without noise, the in-band error of successive 65,536-cycle stretches of one run climbed from −78.3 to
−69.3 dBFS over the first 250,000 cycles and then stayed there as a single tone. The thermal noise
estimate breaks the tones up only in part, so with noise one record's reading wanders with its seed and
length, while from −50 dBFS up, where the signal itself keeps the quantizer busy, it holds within 0.2 dB.
The line through SNDR at −70 to −30 dBFS on one 65,536-point record, which the bench first used, took
its largest lever from the least steady point. Chopping was not the cause (the plain run has no comparator
offsets, and chopping off gave the same codes), and with 10 mV of noise at the quantizer, which breaks up
the idle tones, every record read within 0.7 dB of the others.

In-band noise at −70 dBFS and 699 kHz on the parameters of `signoff sim signoff/dsm.toml model --corner
ss_cold` at 201b4ac, mean power over noise seeds, and the range of single records:

| Record (points) | Records | Mean (dBFS) | Single records (dBFS) | With 10 mV at the quantizer, 8, 4 and 2 records (dBFS) |
|---|---|---|---|---|
| 65,536 | 6 | −71.2 | −73.7 to −68.4 | −69.7 to −69.1 |
| 262,144 | 6 | −71.9 | −72.9 to −71.0 | −69.3 to −69.0 |
| 1,048,576 | 3 | −71.7 | −72.2 to −71.3 | −69.2 to −69.2 |

The bench's `dr_db` is therefore full scale less the mean in-band noise power of eight 2^20-point records
at −70 dBFS and 699 kHz with noise seeds 1 to 8 (`noise_dynamic_range`). The same reading with records of
other lengths, as many as make 2^23 points, on the same parameters:

| Record (points) | 301 kHz (dB) | 699 kHz (dB) | 1103 kHz (dB) |
|---|---|---|---|
| 65,536 (128 records) | 71.57 | 71.76 | 71.76 |
| 262,144 (32 records) | 71.73 | 71.78 | 71.90 |
| 1,048,576 (8 records) | 71.62 | 71.61 | 71.56 |

On the parameters of `signoff sim signoff/dsm.toml model --corner tt` at 2a359a0 the same nine readings
lay between 70.67 and 70.89 dB, against about 70.6 dB in the architecture's noise budget and 72.9 dB from
the fitted line on one 65,536-point record. With half as many points the ss_cold readings spread over
0.66 dB (71.50 to 72.16 dB). A test runs the reading on
a loop whose input noise of 3 mV a sample sets its dynamic range to 54.98 dB, on sixteen 2^16-point and
four 2^18-point records. `model/sweep.py` prints both readings.

## Modes

| Option | Values | Effect |
|---|---|---|
| `dem` | `ns` | the selector's sel, wlev and wcar drive the array and Cw |
| | `dwa` | plain data-weighted averaging over 16 units from a rotating pointer in the model |
| | `off` | the first v + 8 units |
| `chop` | on, off | comparator offsets chopped, or static |
| `ideal` | on, off | ideal ratios from the mean unit (Cs = Cw = 16 Cu, Cf1 = 8 Cu, Cs2 = Cf2/4, Cx = Cuf = Cf2/2), infinite gain, full settling, no offsets, wrap error or noise |
| `noise` | on, off | both noise sources |
| `seed` | integer | noise sequence |
| `trim` | −15 to +15 | Cw trim code |

`dwa` and `off` have no charge difference and no wrap. Their array's top plates are switched like
Cs's, so the array delivers ΣCu_i b_i each cycle and Cw stays off the node. The noise estimate is kept
as it is.

`python3 model/modes.py FILE...` runs the three DEM modes with and without chopping on the same
parameter files, at −6 dBFS and 699 kHz for 2^20 cycles, and prints a table of the mean and worst SNDR
and SFDR. On the nominal test case `tests/cases/nominal.params` (hand-set values, not a corner) it
printed the table below, where one file makes the mean and the worst equal.

| DEM | Chopping | SNDR (dB) | SFDR (dBc) |
|---|---|---|---|
| NS-DEM | on | 65.8 | 75.4 |
| NS-DEM | off | 64.1 | 68.4 |
| plain DWA | on | 66.3 | 85.6 |
| plain DWA | off | 63.2 | 66.1 |
| fixed units | on | 66.5 | 87.5 |
| fixed units | off | 63.4 | 66.4 |

NS-DEM reads lowest of the chopped rows because only it uses the wrap capacitor, and the case carries
a carry error of ±0.045 unit.

## Carry error

A carry cycle's charge error does not go through the element matching's shaping. An error of opposite
sign on the two carries acts like a Cw mismatch, a gain error with a residue shaped to first order.
An error of one sign on both carries adds a charge at a rate that follows |v|, which puts a second
harmonic in band. The nominal case with its other errors, at −6 dBFS and 699 kHz, 2^20 cycles, with
90 µV of input noise:

| Error (units) | SFDR, up +e and down −e (dBc) | SFDR, +e on both (dBc) |
|---|---|---|
| 0 | 88.0 | 88.0 |
| 0.01 | 84.2 | 71.9 |
| 0.02 | 81.8 | 65.7 |
| 0.045 | 75.4 | 58.7 |
| 0.068 | 71.7 | 55.1 |
| 0.124 | 64.7 | 49.9 |

A Cw of 15 units (`cw_f` of 600 fF) in the same case reads 48.5 dB SNDR and 51.4 dBc SFDR.

The carry errors and Cw's ratio to the array enter the residue the same way, so the bench prints their net,

    net_wrap_error_units = (wrap_error_up_units − wrap_error_down_units) / 2 + 16 (cw_over_array − 1)

A carry up with a positive error and a carry down with a negative one both move more charge than Cw, so a
positive net error means that Cw acts too large. It is a gain error on the wraps, which pulls the mean code
towards zero by the net error times the input over 16, and a test holds that shift equal whether it comes
from `cw_f` or from the two carry errors. The plain run prints `net_wrap_error_units` from its own carry
transient and capacitors. A sampled run prints `sample_net_wrap_error_units` from the corner's carry errors
in `model/estimates.toml` and its own Cw over array, which holds Cw's random mismatch against the units.

The reference is the array as the loop sees it. Each wrap restores the sixteen units that the accumulator
loses, so a carry must bring the charge that all sixteen units bring when they step, and in transient the
drawn units bring less than their small-signal capacitance (0.99826, 0.99835, 0.99831 and 0.99812 times it
at tt, ss_hot, ss_cold and ff_cold, `array_transient_over_ac`). The twin cycles therefore step all sixteen
units, down as the up carry's twin and up as the down carry's, and their half difference is the array's
transient step A. With the wrap's own charge Q_up and Q_down from each carry less its twin, the bench prints

    net_wrap_error_transient_units = 16 ((Q_up − Q_down) / (2 A) − 1)

from the transient alone, and takes the carry errors as Q / A times the small-signal sum of the units, less
`cw_f`, in mean small-signal units. `net_wrap_error_units` then equals the transient figure, and the model's
Cw and errors stand to its array as the drawn group stands to the drawn array. The plain runs of
`signoff sim signoff/dsm.toml model` at 5f62033 read +0.0287, +0.0256, +0.0255 and +0.0314 unit at the four
corners, against +0.0008, -0.0008, -0.0016 and +0.0012 when the carries were read against the
small-signal units (CI run of e49fa45). The sampled runs keep the small-signal ratio of their own Cw to
their own units for the random part. The agreement model takes its carry errors from the modulator run's
own carry cycles instead, against the small-signal capacitors and the loop's cycles without a carry, a
reading that holds the difference of the array's step errors between the two kinds of cycle and was not
changed.

The wrap trim in int1_sc (trim0 to trim4, sign and magnitude) adds a signed fraction of a unit to every carry, and
every bench ties it to its zero code. The plain run measures it in the same twin-cycle transient. After the eight
cycles at the zero code the carry cycles and their twins run again at the codes +15 and −15, each after a cycle
that holds sixteen units while the new code settles. The change of the net wrap error from the zero code to each
end code is printed as `trim_high_units` and `trim_low_units`, the mean step over the thirty codes between them as
`trim_step_units`, and the smaller of the two moves as `trim_range_units`, which reads zero or negative for a trim
that moves one way only or the wrong way. A sampled run does not repeat it, since mismatch hardly moves the step.

More input noise decorrelates the residue. With 337 µV a sample the ±0.045 unit case reads 81.2 dBc
and 64.1 dB SNDR. The specification's SFDR row therefore depends on both the sign of the measured carry errors and
the noise estimate, and both must come from the same corner and sample.

## Idle charge

int1_sc brings a charge to the summing nodes every cycle even with no input and its selection held. The
loop takes it as an input and moves the mean code by its size in codes. `model/charge.input_charge` runs
the cell alone with the summing nodes held at vcmi, as the twin-cycle transient does, over twelve cycles:
idle cycles, a DC differential input of +0.3 V and then -0.3 V for two cycles each, and a step of all
sixteen units up and back. The input moves 2 ns into phase 1, while the bootstrapped switches are open. The idle
cycles give `idle_charge_units`, the input's two levels give Cs as the loop sees it, and the unit step
gives the mean unit. The plain run and the agreement run measure it. A sampled run takes its corner's
plain figure: the charge is a constant a cycle, so it moves the output's DC alone and none of the in-band
figures, and two mismatch samples at tt read -0.0197 and -0.0192 unit against the plain run's -0.0216
(`signoff sim signoff/dsm.toml model --corner tt --samples 2` at 4138ff7), while the deck would double
a sampled run's 0.7 CPU-minute.

The agreement model's block runs on the extraction and headers of the clean-clone CI run of 15e5cf0, with
the deck of 320377e, read:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Idle charge a cycle (units) | -0.0215 | -0.0190 | -0.0192 | -0.0257 |
| Cs over the array, transient | 0.99251 | 0.99484 | 0.99483 | 0.98923 |
| Cs over the array, small-signal | 0.99323 | 0.99521 | 0.99513 | 0.99083 |
| Mean unit, transient over small-signal | 1.0009 | 1.0006 | 1.0006 | 1.0013 |

The deck then stepped units 0 to 7 only, the heavier half in transient (Carry error), so its mean unit
read above the small-signal one. With all sixteen units Cs over the array reads 0.99523, 0.99707, 0.99706
and 0.99256 in transient (`signoff sim signoff/dsm.toml model` at 5f62033), within 0.2 % of the
small-signal ratio, so the model keeps the small-signal capacitors and carries the array's deficit in
the wrap errors. The idle charge comes from the drawn wiring. On the schematic it is -0.0007 unit at tt. The
extraction couples the gate of the positive input switch (bootsw, boosted to about vin + 0.85 vdd in
phase 2 and at ground in phase 1) to the positive wrap top plate with 0.66 fF, against 0.04 fF on the
negative side. The top plate holds that coupling's charge when ph2e opens, and the gate then falls, so each
phase 1 hands about 0.9 fC to the positive summing node. On a copy of the extraction without the 0.78 fF
between the two input switches' gates and the four switched top plates (Cs and Cw of both sides), the
idle charge reads -0.0034 unit at tt and -0.0049 unit at ff_cold. Without every coupling of those top
plates to nets that move, 10.0 fF in all, it reads +0.0009 unit at tt.

The transistor runs show the same charge. Read with `carry_errors_from_run`'s charge balance, the charge a
cycle that Cs and Cw do not explain averaged -0.021, -0.012, -0.013 and -0.024 unit over the 200 cycles at
+0.5 FS at tt, ss_hot, ss_cold and ff_cold, and -0.024, -0.014, -0.015 and -0.023 unit over the 40 cycles
at -0.5 FS, of the same sign at both inputs and so not a gain. Before the idle charge the agreement model
also counted the run's cycles without a carry as free of charge, and put their difference from the carry
cycles on the carries alone. With the run's own carry errors and the block runs above, the agreement model
on the saved data of that CI run (noise seed 1, as the bench runs it) reads:

| Mean code at +0.5 FS, 200 cycles | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Transistors | 4.010 | 3.995 | 4.000 | 4.015 |
| Model without the idle charge | 3.985 | 3.995 | 3.995 | 3.970 |
| Model with it | 4.010 | 4.015 | 4.015 | 3.995 |
| Agreement with it (FS) | 0.0000 | 0.0025 | 0.0019 | 0.0025 |

Over noise seeds 1 to 20 the model with the idle charge read 4.005 to 4.010, 4.010 to 4.015, 4.010 to
4.015 and 3.995 to 4.000. At the slow corners the loop shows about two thirds of the held cell's charge,
and the model now reads above the transistors there. The deck runs with the phases of tt at every corner,
as the twin-cycle transient does. A copy of it with the corner's clock generator in place of those phases
read -0.0212 unit at tt and -0.0191 at ss_cold, so the phases do not explain the slow corners, whose cause
is not found.

## Cw trim

The net wrap error of a die has two parts. The systematic part, the drawn wrap group's excess over the
array's own sixteen units in transient, is +0.026 to +0.031 unit over the corners (Carry error), and Cw's
random mismatch against the array adds about 0.0076 unit σ over the ten samples of each corner. A per-die
trim takes out both. The trim code k changes the net error by k `trim_step_units`, so a die runs with the
error net + k · step. The plain run measures the step on the circuit (0.0023 to 0.0024 unit over the
corners), and a sampled run takes it from its corner's section of `model/estimates.toml`. The systematic
part alone takes codes −11 to −13, so the random part has two to four codes of range on that side, and
a die whose net error exceeds about 0.035 unit ends on code −15 with the rest left.

The code is set at start-up by `model/trim.foreground`, which sees only what a die gives the modem's
DSP, its output codes and the selector's carries (+1 up, −1 down, 0 none, `+carries=FILE` of the
model's testbench). The die runs at codes −8 and +8 with a DC input of 0.03 FS for 2^19 cycles each.
At that input the accumulator's sawtooth lies near 1.06 MHz, in band. A net error δ adds δ c[n] units of
feedback charge, which the loop passes to the output as −δ (2 z⁻¹ − z⁻²) c[n], so δ is the in-band
least-squares fit of the output's spectrum on that of the filtered carries. The codes' first 4,096
cycles are dropped, both records are windowed as in Measurement, the DC lobe is left out, and the bins
are weighted by the smoothed spectrum (70 kHz) of what an unweighted first fit leaves. The line through
the two estimates gives the step per code and its zero, and the code is the whole number nearest that
zero, held within −15 to +15. A record whose carries do not keep the accumulator within its 16 levels,
or that holds fewer than 1,000 carries, fails.

| Measured in every run, plain or sampled | Fixed for every run |
|---|---|
| the two probe records, the estimate at each probe code, the line's step and zero, the chosen code | `trim_step_units` (per corner), the test input, the probe codes, the record length |

The probes use the run's own noise seed, 1 in the plain run and the sample number in a sampled run. While
the measurement was designed, it was run on the nominal test case with 300 µV of input noise and 500 µV at
the quantizer, eight planted net errors from −0.023 to +0.025 unit and noise seeds 1 to 8 (runs not kept).
The zero lay within 0.65 code of −δ / step every time, and the error at code 0 within 0.0009 unit of the
planted one. The estimate also holds whatever else follows the sawtooth, such as the pattern of the
units' own mismatch, so on a corner's samples the chosen code can lie a code away from the one nearest
to the parameters' net error.

`signoff sim signoff/dsm.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 10` at 5f62033 gave the
table below at ss_cold. Three of its ten samples end on code −15, and the worst, sample 4, reads 88.6 dBc
with 0.0087 unit left. The plain run read 92.1 dBc with code −11. Over the four corners the codes run from
−15 to −9, three to five samples in ten end on −15, and up to +0.0114, +0.0088, +0.0087 and +0.0129 unit
is left at tt, ss_hot, ss_cold and ff_cold. Before the carries were read against the transient array the
codes ran from −8 to +3 and left at most 0.0026 unit (CI run of e49fa45).

| Sample | Net wrap error (units) | Zero of the line | Code | Left after the trim (units) | SFDR (dBc) | Worst spur (kHz) |
|---|---|---|---|---|---|---|
| 1 | +0.0261 | −11.57 | −12 | −0.0020 | 91.6 | 2133.6 |
| 2 | +0.0412 | −18.45 | −15 | +0.0062 | 92.3 | 2181.1 |
| 3 | +0.0310 | −13.69 | −14 | −0.0017 | 90.3 | 2096.9 |
| 4 | +0.0437 | −19.63 | −15 | +0.0087 | 88.6 | 2096.9 |
| 5 | +0.0195 | −8.89 | −9 | −0.0015 | 91.3 | 2096.9 |
| 6 | +0.0284 | −13.20 | −13 | −0.0020 | 91.6 | 2187.2 |
| 7 | +0.0291 | −12.77 | −13 | −0.0012 | 90.1 | 2096.9 |
| 8 | +0.0379 | −16.47 | −15 | +0.0029 | 91.9 | 2183.0 |
| 9 | +0.0267 | −11.82 | −12 | −0.0014 | 92.2 | 2107.1 |
| 10 | +0.0264 | −12.12 | −12 | −0.0017 | 93.1 | 2028.7 |

The bench runs the measurement before its tone records, which all run at the chosen code, and prints
`trim_code`, the zero (`trim_zero_code`), the line's step and error at code 0 (`trim_found_step_units`,
`trim_found_error_units`), and the net wrap error left at the chosen code from the parameters,
`net_wrap_error_trimmed_units` in the plain run and `sample_net_wrap_error_trimmed_units` in a sampled
run. The left-over error is for the report only, since a die cannot read it. `net_wrap_error_units` and
`net_wrap_error_transient_units` stay the untrimmed systematic figure that their goals hold.

## SFDR budget

`make sfdr-budget` (kept out of CI) runs `python3 model/sfdr_budget.py` on the parameter files of a
sign-off run's model benches. For each corner it finds the sample with the lowest SFDR, with the sample's
own noise seed, and runs it again at 699 kHz and −6 dBFS on 2^20 cycles with one source removed at a time,
on edited copies of its parameter file. The systematic part of the net wrap error is the corner's carry
errors with the ratio of Cw to the array from the plain run, and the random part is the sample's own ratio
less the plain run's. Removing one part sets the carry errors or Cw so that only the other part is left.
Static thresholds are reduced to their best-fit gain, the unit capacitors to their mean, and the noise is
switched off. Every sample, and every row's edited die, is trimmed by the start-up measurement before its
tone record, as the bench does it, with the noise of that row. The last row instead keeps the worst
sample's own code and sets the carry errors so that this code cancels the net wrap error exactly, which
shows what the trim's step and the measurement's error leave.

On the parameter files of `signoff sim signoff/dsm.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 10`
at 5f62033, the first run with the carries read against the array's transient step, the script gave the table
below at ss_cold. The worst sample is sample 4 at 88.6 dBc. Its net wrap error is +0.0437 unit, +0.0255 unit
systematic and +0.0182 unit random, and it ends on code −15, which leaves +0.0087 unit.

| Source removed | SFDR (dBc) | Worst spur (kHz) | Harmonic | Trim code |
|---|---|---|---|---|
| none | 88.6 | 2096.9 | HD3 | −15 |
| net wrap error, systematic | 91.1 | 2096.9 | HD3 | −8 |
| net wrap error, random | 88.4 | 2096.9 | HD3 | −11 |
| static thresholds beyond their gain | 89.8 | 1398.0 | HD2 | −15 |
| swap-cycle and step-cycle thresholds | 91.0 | 1398.0 | HD2 | −15 |
| comparator offsets | 92.5 | 2178.4 | no | −15 |
| unit mismatch | 91.5 | 2096.9 | HD3 | −15 |
| noise | 89.3 | 2096.9 | HD3 | −15 |
| net wrap error and static thresholds beyond their gain | 89.9 | 1398.0 | HD2 | +0 |
| net wrap error left after the trim | 90.7 | 2096.9 | HD3 | −15 |

No single source sets this sample. Without the systematic part its code is −8 and it reads 91.1 dBc, and
with the 0.0087 unit that code −15 leaves cancelled it reads 90.7 dBc, but without the random part, which
brings the net error within the trim's range (code −11), it reads 88.4 dBc, and one sample's readings
scatter by a dB or two (below). The worst samples of the other corners end within the range: tt sample 7 at
91.5 dBc (code −14), ss_hot sample 3 at 89.5 dBc (code −13, 91.3 dBc without the systematic part) and
ff_cold sample 9 at 92.5 dBc (code −13).

The run before, on the ss_cold parameter files of `signoff sim signoff/dsm.toml model --corner ss_cold
--samples 10` at a9c0df1 (the design step of 0.002 unit, carries against the small-signal units), gave a worst
sample of 87.8 dBc, sample 3, whose spur was set by the static thresholds (92.7 dBc without them).

An earlier run, on the design before the trim:

On the ss_cold parameter files of `signoff sim signoff/dsm.toml model --corner ss_cold --samples 10` at
2a359a0 (plain run and ten samples, swap-cycle and step-cycle thresholds not measured), the worst sample
is sample 5 at 81.5 dBc. Its net wrap error is −0.0075 unit, −0.0038 unit systematic and −0.0037 unit
random.

| Source removed | SFDR (dBc) | Worst spur (kHz) | Harmonic |
|---|---|---|---|
| none | 81.5 | 2096.9 | HD3 |
| net wrap error, systematic | 83.4 | 2096.9 | HD3 |
| net wrap error, random | 84.5 | 2096.9 | HD3 |
| static thresholds beyond their gain | 84.1 | 2096.9 | HD3 |
| swap-cycle and step-cycle thresholds | 81.5 | 2096.9 | HD3 |
| comparator offsets | 85.4 | 2096.9 | HD3 |
| unit mismatch | 81.4 | 2096.9 | HD3 |
| noise | 84.7 | 2096.9 | HD3 |
| net wrap error and static thresholds beyond their gain | 91.4 | 2096.9 | HD3 |

The swap-cycle row changes nothing because those changes are not yet measured. The last row is not one of
the single sources; it shows that the wrap and the static thresholds together set the spur.

A single sample's reading is less steady than its decimal suggests. The first run of the script drove the
tone at 10^(−6/20) of full scale instead of the bench's 0.5, 0.02 dB more, and the same sample 5 read
83.0 dBc instead of 81.5 dBc, so differences of a dB or two between rows of one sample are within that
scatter.

## Limits of the model

The model has no clock jitter, no charge from the chopper's bus switches, no ladder settling beyond the
swap-cycle and step-cycle threshold changes (zero until measured), no comparator hysteresis or metastability and no parasitic on OTA2's summing node. Its noise is white, an
estimate from .noise, and has no flicker corner. Before the first period the summing nodes are at vcmi,
the outputs at vcm, the feed-forward capacitors hold zero input and the selector is reset. The Cw trim is
exactly linear in its code, with the step measured between its end codes, and
`model/modes.py` and `model/sweep.py` run their files at code 0, untrimmed.

The units are the sample's small-signal capacitances, while in transient each drawn unit is weighted by its
selection line's coupling into the summing node. In a held-cell transient at tt that stepped each unit alone
(a one-off copy of the model's held-cell deck on the extraction of 509891c, run not kept), the units brought 0.9848 to
1.0099 times their small-signal capacitance, 0.51 % rms about their mean, against a random spread of 0.09 to
0.20 % over the samples. The model leaves that pattern out. With every unit of the tt plain run and its ten
samples weighted by it, the net wrap error held and each die trimmed again, the worst SFDR of the eleven
read 90.6 dBc against 91.5 dBc unweighted, and single dice moved by −1.8 to +1.4 dB (a one-off script on
the tt parameter files of `signoff sim signoff/dsm.toml model` at 5f62033, runs not kept).

## CPU time

Measured on this machine while other work shared its 8 cores. Every run is single-threaded.

| Step | CPU time |
|---|---|
| `make model` (Verilator and the C++ build with two jobs) | 35 to 41 s user, 3 s system |
| one 2^20-cycle run of `dsm_model` | 1.6 to 2.6 s |
| `analyse` of a 2^20-point record, with reading the codes | 1.2 s |
| `model/modes.py` on one parameter file (six runs) | 15.9 s |
| `tests/test_model.py` and `tests/test_spectrum.py` | about 7 s |
| plain run of the model bench, `signoff sim signoff/dsm.toml model --corner C --samples 0` | 2.39 (ss_cold), 3.01 (tt) CPU-minutes |
| sampled run of the model bench | 0.74 to 0.82 CPU-minutes (ss_cold, ten samples), before the trim |
| sampled run of the model bench with the trim | 0.61 to 0.76 CPU-minutes, mean 0.67 (ss_cold, ten samples, a9c0df1), and 0.69 to 0.86 on a busier machine (dfa2da3) |
| plain run of the model bench with the trim | 5.00 CPU-minutes (ss_cold, a9c0df1), 5.85 (dfa2da3) |
| start-up measurement of the trim, two 2^19-cycle runs and their fits | 5.6 to 7.0 CPU-seconds (ss_cold plain run, samples 3 and 10) |
| `model/sfdr_budget.py` on one corner's plain run and ten samples | about 1.6 CPU-minutes before the trim, 3.3 with it (ss_cold, 91670da) |
| `input_charge`, twelve cycles of int1_sc | 32 s on the schematic, 47 to 53 s on copies of the extraction (tt and ff_cold, 320377e) |
| plain and sampled runs of the model bench, each with `input_charge` | 6.20 and 1.49 to 1.51 CPU-minutes (`signoff sim signoff/dsm.toml model --corner tt --samples 2` at 4138ff7); sampled runs now take the plain run's figure instead |
| twin-cycle transient of `wrap_error`: eight cycles before the trim, eighteen with its two end codes | 31 s at tt; 67 to 78 s over the four corners (copies of the deck on the extractions of d962615 and 8c17c4f) |
