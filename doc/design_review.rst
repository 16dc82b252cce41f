Design review
=============

The plan was reviewed before design work, and again later from the specification and the plan alone.
Every finding below was worked by hand from a concrete failing case, and none was simulated at the
time. The table gives the fix that the design carries and the run that now covers it. Runs named
``signoff sim`` are single benches at one corner, and ``signoff run`` is the whole sign-off in CI.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At +0.5 FS the accumulator steps 4 to 8 with no carry, so the wrap capacitor's waiting level
       must change. Moved while the top plate faces the summing node, it injects 16 units.
     - fatal
     - The wrap bottom plate takes the waiting level in phase 2 with its top plate on vcmi, and in
       phase 1 moves once, on a carry only, through a latch opened by ph1d and wcar.
     - wrap bench (charge_error_units, project goal), modulator bench, selector bench
   * - R2
     - At ss_cold the second summing node had no common-mode path and the OTAs left reset at a
       0.55 V input common mode, where the PMOS pair has no headroom.
     - fatal
     - Cs2's bottom plates go to vcm in phase 1, and rst ties both summing nodes to vcmi and both
       outputs to vcm.
     - modulator bench from a supply ramp and reset at every corner (int2_sum_cm_v)
   * - R3
     - Ones count, adder, carry, decode and rotation did not fit the selector's half period at the
       slow corner.
     - serious
     - Thermometer accumulator that rotates t by the registered a, carry from the wrapped bit.
     - flow rows (not built yet, listed in signoff/pending)
   * - R4
     - The CI budget counted one transistor run where the check makes about twenty.
     - serious
     - Faults aim at short benches, the comparator offset is found by bisection, and the README
       keeps a measured CPU list.
     - README CPU list
   * - R5
     - The wrap capacitor's kT/C noise was counted at a third of its value.
     - serious
     - Cw is budgeted like Cs.
     - model rows (not built yet)
   * - R6
     - 32 equal resistors have no nodes at VCM +- 9.4 mV.
     - minor
     - 15 equal segments between the 16 taps and 8.5 segments to each reference.
     - ladder bench (threshold_error_mv)
   * - R7
     - The phase widths and gaps did not add up to the period.
     - minor
     - 6.8 ns phases with 0.3 ns gaps, gm1 of 7.5 mS or more.
     - clkgen bench at every corner (phase widths, nonoverlap_ns)
   * - R8
     - Cs's charge arrived at ph1 and the array's up to 1 ns later, so OTA1 clipped at large inputs.
     - minor
     - Cs's bottom plates are shorted on ph1d, and each unit's level is latched on ph1d, so the array,
       Cs and the wrap capacitor move together whatever the selector's delay.
     - wrap bench (ota1_peak_v)
   * - R9
     - The STF rises to 5 at fs/2 because int1 samples half a period ahead of the quantizer.
     - minor
     - The STF is stated, and the input above fs/4 is held below -20 dBFS.
     - model (not built yet)

Second review
-------------

A second review read the specification and the plan once more and worked five cases by hand. Each case
below held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Static threshold errors of 5 mV sigma put a third harmonic near -66 dBc at -6 dBFS, and -62 dBc at
       the 8 mV limit, because the loop suppresses it only by the NTF at 2.1 MHz. A model without
       comparator offsets passes the SFDR row regardless.
     - serious
     - The model must take 16 sampled comparator offsets and a tone whose third harmonic falls in band.
       Auto-zeroed preamps follow if the model shows that they are needed.
     - model (not built yet, listed in signoff/pending)
   * - S2
     - t was defined only by its ones count. Wired by comparator index, a code of -4 gives t = 0x00f0,
       which is no thermometer code, so the array charge is wrong for every negative code, and the only
       closed-loop run sits at +0.5 FS.
     - fatal
     - t(i) is the comparator whose threshold is (i - 7.5) LSB, as levels/dsm.spice wires it. The selector
       bench applies negative codes in every form.
     - selector bench; one transistor run at tt stepped to -0.5 FS (mean error 0.0031 FS), not yet
       in CI for its CPU time (signoff/pending)
   * - S3
     - A stale wcar can open the wrap latch at ph1d when the routed selector is slower than ph1d, which
       injects 16 units where none are due.
     - serious
     - ph1d is held above the selector's clock-to-output delay at every corner, and the flow must
       constrain clks to wlev and wcar below the simulated ph1d delay with margin.
     - clkgen bench (clkgen_ph1d_delay goal at every corner); flow constraint not built yet
   * - S4
     - At ss_cold the outermost comparator's reference input sits at 0.41 V, where the preamp loses
       current and gain, but offset was judged only at the centre tap and at tt.
     - serious
     - The preamp pairs each input with its own tap, so no pair needs the full threshold as linear range.
       The outermost comparator is sampled too, and its decision is checked at every corner.
     - comparator bench (comparator_offset_outer row, comparator_delay goal at every corner)
   * - S5
     - A bubble in t made the ones count and the accumulator's top edge disagree, so the DAC delivered
       a charge that the code did not report.
     - serious
     - Bubbles are corrected once, by a three-input majority, ahead of both the ones count and the
       accumulator.
     - selector bench (bubbled codes, change of a with carry equals the code)

Review of the schematic
-----------------------

The schematic modulator was read as a whole (every cell, the top level and the testbenches) after its first
landing, and the wrap testbench's waveforms were plotted at the four corners. Each case below held for the design
as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The modulator testbench took 98.6 to 104.7 CPU-minutes a corner with the -0.5 FS step, and 71.7 to
       77.5 without it, against a budget of 20, so CI passed 400 CPU-minutes and every later part adds to it.
     - serious
     - Trapezoidal integration with steps of up to 0.5 ns at a relative tolerance of 2e-3, confirmed on the
       whole 200-cycle run at tt and ss_hot against the CI run (doc/failures.md, Simulation time). The
       comparator testbench decides both comparators in one clocked transient, and the -0.5 FS run is a
       testbench of its own that runs beside the main one.
     - README CPU list from the CI run
   * - T2
     - Comparator offset and the model's SFDR were sampled at tt alone, although the specification binds each
       row at the worst corner unless it names one.
     - serious
     - The locked rows and the outer-tap row sample all four corners.
     - comparator testbench, 30 samples at each corner (comparator_offset, comparator_offset_outer); model
       SFDR not built yet (signoff/pending)
   * - T3
     - No transistor run in CI produced a negative code, so a wiring or sign slip on the negative half passed
       every row.
     - serious
     - A testbench of its own runs the whole modulator at -0.5 FS for 40 cycles after reset, beside the main
       run, held by a project goal of 0.02 FS at every corner.
     - modulator_neg testbench (negative_input)
   * - T4
     - In the wrap sequence, where the input steps with the code, x1 jumped to 0.45 V (tt) and 0.56 to 0.58 V
       (ss_hot, ss_cold) at every code change, past the +-0.46 V linear range, because the array's charge reached
       OTA1 a gate delay before Cs's.
     - serious
     - Cs's bottom plates are shorted by two bootstrapped switches in series, every pass gate of the array
       and the wrap latch takes its two halves from one local ph1db and ph1dd pair, both latch nodes of each
       unit are written, and the carry is chosen ahead of ph1d, so every plate moves one pass gate and one
       driver after the same edge.
     - wrap testbench at every corner (wrap_ota1_peak, now a goal)
   * - T5
     - The carry cycles of the wrap sequence leave up to 0.068 unit of charge error at ss_hot, a deterministic
       wrap error of about 0.4 % of Cw beside Cw's own mismatch.
     - serious
     - The model must carry the wrap error of its corner, taken from the modulator run's own carry cycles.
     - model (not built yet, signoff/pending)
   * - T6
     - Comparator offsets of 3.5 mV sigma put harmonics at -64 to -83 dBc at -6 dBFS, and the ladder's own
       errors of about 0.2 mV rms stay static even when the comparators are chopped.
     - serious
     - The chopped quantizer, with ladder units of four times the area.
     - not built yet (signoff/pending, quantizer_chopping)
   * - T7
     - At ss_hot the codes at +0.5 FS spread over -1 to 8 in a period-4 pattern, because the loop ran in a large
       limit cycle in which both OTAs slewed and y was 0.33 LSB rms from its settled value at the latch instant.
     - serious
     - The feed-forward capacitors of the second integrator stay on u and x1 in both phases. Their
       switches had 2 to 6 kOhm at ss_hot, which delayed x1's path to y by about 1.2 ns, and left their
       channel charge on a floating plate that stepped y in phase 2. The OTA's current moved from the output
       branches to the tail (1.6 mA), which shortens OTA1's time constant at ss_hot from 0.80 to 0.72 ns,
       since the integrators settle linearly there rather than slew. With T4's fix these end the limit cycle.
     - modulator testbench at every corner (code_sigma, y_settling_lsb, project goals)

Review of the model and the chopped quantizer
---------------------------------------------

A clean-clone CI run of the landed design was read with the quantizer testbench's waveforms at tt and ss_cold,
and the model was rerun on the parameter files of its own ss_cold samples with each error source removed in
turn. The amended plan (the swap in phase 2, the net wrap error, the threshold common mode, the swap-cycle
thresholds in the model and the dynamic range record) was then reviewed from the specification, the plan and
the design alone, by reading and hand calculation. Each case below held for the design or the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With the swap early in phase 1, the ladder's pair differences at ss_cold were still 1.2 % (outer) to
       2.1 % (inner) short of their settled values when phase 1 ended (3.55 mV worst), against 0.5 % for the
       bus. Both chop directions shrink the thresholds, so after the XOR this is an odd error of 0.49 mV rms
       on half of the cycles. Added to the model, the worst of ten ss_cold samples fell from 81.4 to 80.6 dBc.
     - serious
     - The selector registers the next sign (chop_next) beside chop, and a sign latch in the quantizer passes
       it to the y swap and the ladder drivers about 1 to 1.8 ns into phase 2, once every decision is held.
       An equaliser shorts each preamp's outputs while the swap runs, and preamp loads of 20 kOhm halve the
       outputs' recovery time. The model adds each threshold's measured change on swap cycles.
     - quantizer testbench at every corner (tap_settling_mv, pair_swap_rms_mv, project goals); model
       testbench (threshold_swap_rms_mv in the plain run)
   * - U2
     - The 2.1 MHz spur is HD3 from two static errors, not an idle tone. On ss_cold sample 5 (81.4 dBc),
       removing the carry cycles' charge error gave 86.3 dBc, reducing the static thresholds to their gain
       85.8 dBc, and both 91.5 dBc.
     - serious
     - Both errors are removed at their cause (U3, U4), and the SFDR of each corner is stated with a
       budget of its worst sample, rerun with each source removed (``make sfdr-budget``).
     - model testbench (sfdr_dbc over ten samples at every corner); SFDR budget in the README
   * - U3
     - The wrap trim cancelled the wrong quantity. The carry cycles' error (-0.010 to -0.016 unit) acts like
       a Cw that is too small, while the trimmed group was 0.05 to 0.09 % larger than the array, and only the
       net error enters the residue -delta (1 - z^-1) a[n].
     - serious
     - The printed net wrap error adds the carry cycles' error as a Cw error to the ratio error, held by a
       goal of 0.003 unit. Its three causes were found on the extraction and removed: a vcmi switch on the
       wrap top plate three times wider, wrap driver PMOS devices twice as wide, wrap plates joined on
       Metal4, and the trimmed unit redrawn to 5.03 um. Those figures were read against the array's
       small-signal units. Against the step of its own sixteen units in transient the group is +0.026 to
       +0.031 unit large, which the per-die trim takes out; the goal stands in signoff/pending.
     - model testbench (net_wrap_error_units and net_wrap_error_transient_units, project goals at every
       corner, listed in signoff/pending); int1_sc configuration (DRC,
       LVS, int1_charge_error); benches/wrap_probe.py for the parts of the carry error
   * - U4
     - The static threshold error missed its goal at ss_cold (0.27 to 0.69 mV) and ss_hot (0.18 to 0.48 mV),
       from OTA2's output common mode against the ladder's centre through the preamp pairs' common-mode gain.
     - serious
     - Not fixed. The low pair's tail node of the outermost comparator sits at 54 mV at ss_cold, where no
       tail device holds its current. Three preamps were tried (longer tails, wider pairs, cascoded pairs);
       the only one within the goal doubles the bus load on OTA2 and was not taken.
     - model testbench (threshold_static_rms_mv, project goal over ten samples at every corner, listed in
       signoff/pending)
   * - U5
     - The stretch DR row read 72.9 dB at tt on 65,536-point records, where a 1,048,576-point sweep of the
       same parameters read 70.4 dB. On the ss_cold parameters the in-band noise at -70 dBFS moved by 3.4 dB
       between record lengths, alike at three tone frequencies.
     - serious
     - The cause is the loop's idle tones at low level, strongest near 2.1 MHz, which the thermal noise
       estimate only partly breaks up, so one record's noise depends on its length and seed. DR is read as
       full scale less the mean in-band noise of eight 2^20-point records at -70 dBFS with different noise
       seeds.
     - model testbench (dr_db); tests of the method with known noise and with an ideal loop
   * - U6
     - y on the comparator bus settled to 0.110 LSB rms at ss_hot against the goal of 0.1.
     - minor
     - The swap moved to phase 2 (U1). The modulator testbench reads the bus just before the swap in cycles
       whose sign changes, because late in phase 2 the bus already carries the next sign.
     - modulator testbench at every corner (y_settling_lsb, project goal)
   * - U7
     - The model's block runs (895 lines) sat in measure/ and imported model/, and two interactive ngspice
       sessions repeated each other.
     - minor
     - The block runs are under model/, one file a block, and one session class in measure/ serves the
       threshold run and the comparator testbench.
     - tests of each file; the model testbench at every corner
   * - V1
     - Cw's random mismatch against the array is about 0.007 to 0.011 unit sigma, so the worst of 40 samples
       draws about 0.02 unit, more than the +-0.003 unit target. On sample 5 with its thresholds reduced to
       their gain, +-0.02 unit alone gave 86.0 to 86.6 dBc.
     - serious
     - A per-die trim of Cw, since steps of 0.08 fF lie far below the kit's smallest cmim. A 1.35 um cmim
       on each wrap top plate is switched with the wrap group between the middle and a tap of a small rppd
       ladder, set by a five-bit sign-and-magnitude code (0.0023 to 0.0024 unit a step, at least 0.034 unit
       each way, in the model testbench's plain runs of the clean-clone CI run of 15e5cf0). The code is
       chosen at start-up from the output codes and the selector's carries.
     - model testbench: trim_step_units and trim_range_units in the plain run; trim_code and
       sample_net_wrap_error_trimmed_units in every sampled run; SFDR budget in the README
   * - V2
     - A swap 1.5 ns into phase 2 adds about 6 ns of settling, which on the taps' 1.8 ns tail still leaves
       0.05 to 0.14 mV, and a code step in phase 1 kicks the taps by an estimated 0.04 mV.
     - moderate
     - The equaliser and the faster preamp of U1. Tap settling is 0.009 to 0.013 mV over the corners, and
       the step cycle's change is measured and given to the model.
     - quantizer testbench (tap_settling_mv, pair_step_rms_mv); model testbench (threshold_step_rms_mv)
   * - V3
     - A clocked threshold search in every sampled run would cost 0.8 to 2.5 CPU-minutes a sample against 0.7,
       and put CI near 440 CPU-minutes.
     - serious
     - The swap-cycle and step-cycle changes are measured once a corner in the plain run and added to each
       sample's static thresholds.
     - model testbench CPU time in the README's CPU list
   * - V4
     - A delayed copy of phase 2 as the sign latch's enable would stay open into phase 1 after clks and pass
       the next sign, inverting all sixteen decisions in every cycle whose sign changes.
     - fatal if built so
     - The latch's enable is gated by phase 2 itself, so it closes when phase 2 falls.
     - quantizer testbench at every corner (sign_latch_margin_ns, the latch's closing ahead of clks;
       sign_latch_after_lat_ns; code_errors)
