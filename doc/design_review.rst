Design review findings
======================

The plan was reviewed before design by readers who had no part in it, working concrete cases at
the worst corner. A second reading of the plan and the specification added three cases (13 to 15).
Every serious finding is fixed in the plan or the circuits, and each has a test or run that covers
it. A case whose part is not built yet is marked pending and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A1's PMOS pairs at a 0.55 V top-plate level need sources near 1.9 V at ss, 1.7 V, so the
       tails leave saturation and gain and output level are lost.
     - serious
     - Top-plate level vcmt = 0.2 V, L = 0.15 um pairs in their own n-wells.
     - Rows residue_gain and residue_settling at -40, 27 and 85 C at every corner; headroom
       table in doc/amplifier.md.
   * - 2
     - The output level of a constant-gm amplifier moves about 30% over temperature, which moves
       the 4-input comparators' taps of flash 2 by far more than the redundancy.
     - serious
     - A common-mode loop on A1 and A2 holds each output at vcm.
     - Row cm_loop_stability; project rows residue_cm_error and residue_cm2_error at -40, 27 and
       85 C.
   * - 3
     - A plain transmission gate at 1.7 V, ss, -40 C is nearly off at mid-scale (425 kOhm per um),
       so the sampling time constant and its linearity fail.
     - serious
     - Bootstrapped NMOS input gates, every stage at 0.9 V common mode with references at 1.2 and
       0.6 V, unit 16 to vrefn on both sides.
     - Project row sampler_delay (mid-scale and both range ends, ss at -40 and 85 C).
   * - 4
     - PMOS-input comparators at 0.9 V have no overdrive at ss, -40 C, 1.7 V, so a decision comes
       after the DAC step.
     - serious
     - NMOS-input comparators at 0.9 V in flashes 2 and 3. Flash 1 (third round) has a PMOS pair
       at the top plates' 0.2 V, where it has the overdrive.
     - Project rows comparator_decision (1 mV overdrive, 1.5 ns, every corner) and
       flash1_decision (1 mV overdrive, at least 1 ns before the DAC step, every corner).
   * - 5
     - A 10.2-bit output word wraps or clips the positive peaks at gains of 8.5.
     - serious
     - 13-bit saturating output, table pins with 11 integer bits.
     - Row datapath_bench: the Icarus testbench's cases at full scale and over range with gains of
       8.5 and 8.5, and with pins that drive the output into both saturation limits.
   * - 6
     - A first pair sized for a 6 mV offset loads the top plate so that alpha is 0.78, and a
       gain of 8 from the top plate gives 6.3 overall.
     - serious
     - The nominal 8 is the overall gain from the sampler input, A1 has about 8 / alpha.
     - Row residue_gain.
   * - 7
     - res_high_po rises about 3% to 85 C, so a 6 ns time constant settles to 1% only at 41 ns.
     - serious
     - Time constant at most 5.4 ns at 85 C, R_L2 at most 9 kOhm at 0.6 pF.
     - Row residue_settling at 85 C on the extracted core.
   * - 8
     - The CPU estimate left out the model's block runs.
     - minor
     - Thresholds searched once a run inside the clocked stages; the longest path budgeted.
     - CI wall and CPU time recorded in the README.
   * - 9
     - At -1 dBFS the outer codes of flash 1 can be missed, and the fit becomes singular.
     - serious
     - Calibrate on a -0.35 dBFS record, refuse a record with a missing B1 code.
     - pytest: the missing-code record must fail.
   * - 10
     - The model samples at the ideal instant while the transistors lag by about 0.25 ns.
     - serious
     - The sampler delay is a model parameter from the chain run; flash 1 samples with the array
       since the third round, so it needs no decision instant (doc/model.md).
     - Row model_agreement at every corner.
   * - 11
     - A strobe that leads its sample by 0.1 ns leaves about 13 mV of kickback on the sample.
     - serious
     - Each strobe is taken from its own top-plate gate net and lags it.
     - Project rows strobe_lag_min and strobe_lag_max at every corner.
   * - 12
     - 15 comparators sized for 5 mV load A1 and A2 so that they miss 1% settling.
     - serious
     - A1's load budgeted at 0.6 pF, flash 3 may use a smaller pair, model gains read at the strobe.
     - Row residue_settling (A1 with its real next stage); row model_agreement.
   * - 13
     - A1's output pair, biased as first planned, gives a fully steered output (tail current x
       R_L2) of about 0.4 to 0.5 V at ss, -40 C, 1.7 V, below the 514 mV that a residue at the
       edge of the redundancy needs at a gain of 8, so A1 clips inside the redundancy range.
     - serious
     - Output-pair tails of 28 units and a heavily degenerated second pair (gain 2.55 of the
       overall 8), giving tail x R_L2 = 1.01 V at ss, -40 C and 1.38 V at tt; headroom budget
       redone in doc/amplifier.md.
     - Project row a1_swing (bench swing: fully steered output at least 0.8 V at every corner,
       -40, 27 and 85 C; 0.898 V worst, ss, -40 C). No row measures compression yet: 1.26% at
       +-300 mV at ss, -40 C against a 1% aim is an open point in doc/amplifier.md.
   * - 14
     - Errors in flash-3 LSB grow as the stage gains fall: at gains of 6.5 a 5.3 mV peak error
       reads 3 LSB, and a stuck B3 makes the fit return zero error.
     - serious
     - The peak error is scaled by the known input amplitude over the fitted amplitude, so one
       LSB is 1.2 V / 1024, and a record whose fitted amplitude is below one unit fails.
     - pytest: the peak error of one input error read through two output scales must agree, a
       stuck stage must fail in bauvik.sine, and the whole-bench post-processing must fail on a
       record with B3 stuck.
   * - 15
     - An offset bench at mid-scale with all four gates at 0.9 V uses both input pairs; at the
       outer taps one pair is nearly off at ss, -40 C and the offset sigma rises by about sqrt(2).
     - serious
     - The comparator and prelatch benches search the trip point at taps 1, 8 and 15 with the
       matching input levels, and print each.
     - Row comparator_offset (tap 15) and project rows comparator_offset_tap1 and
       comparator_offset_tap8 on the preamplified comparator, each at every corner with 30
       mismatch samples. Flash 1's comparator sees the same level at every tap (third round).

Second round
------------

A reviewer with no part in the first circuits read them against the specification and the plan,
worked from the recorded figures and reran the residue deck at ss, -40 C with the top plates
saved. Cases 20 and 21 concern the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The stage-1 redundancy is overdrawn: worst of 15 comparators at 2.5 sigma 23 mV, flash-1
       thresholds pulled 21 mV toward mid-scale, about 1 ns of aperture, A1 offset and
       compression, together 50 to 58 mV against 41 to 43 mV of room.
     - serious
     - First a pre-distorted ladder and a lower stage-1 gain; since the third round flash 1
       samples with the array, the ladder is gone and A1's first-pair load is back at 13 units.
       A2's first-pair load drops from 51 to 48 units for stage 2's room. The budget is rebuilt
       with measured figures in doc/redundancy.md.
     - Project rows flash1_threshold_error (converter bench), flash2_threshold_error (bench
       flash), flash1_offset, a1_offset and a2_offset and comparator_offset_* at every corner;
       make whole-mismatch (doc/redundancy.md).
   * - 17
     - A1's output CM error moves the outer flash-2 thresholds by twice its size; the measured
       8 to 11 mV pulls them 15 to 21 mV.
     - serious
     - The CM dip came from stage 2's two bootstraps taking their charge from A1's outputs when
       stage 2 starts to track, not from the top-plate dip. Stage 2's gate drive is one
       bootstrap charged from vcm (doc/notes/s1_core-cm-step.md).
     - Project rows residue_cm_error (A1, at most 5 mV) and residue_cm2_error (A2 before flash
       3's strobe, at most 5 mV) at every corner and temperature; a prelatch run at an input CM
       of 0.91 V moved the tap-15 and tap-1 trip points by 20.0 mV, the predicted 2 dCM
       (doc/comparators.md).
   * - 18
     - The N-side bottom plates settle about 6 ns after the P side at ss, -40 C, and A1's output
       overshoots by 60%.
     - serious
     - One switch per reference, its gate from a NAND or NOR of the phase and the decision. The
       slow side was the PMOS pair to vrefp, with 0.2 V of overdrive cold
       (doc/notes/unit_switch-dac-settling.md).
     - Residue bench end-code samples, row residue_settling at every corner and temperature on
       the extracted core.
   * - 19
     - residue_settling is measured on a benign 0.13 V step at a repeated code.
     - serious
     - The residue bench adds over-range samples at codes 0, 15 and 0, with residues near the edge
       of the room, and judges the worse polarity (doc/notes/residue-bench-end-codes.md).
     - Row residue_settling.
   * - 20
     - The model's threshold ramps of +-25 mV would miss thresholds pulled by 21 mV plus offset.
     - serious
     - The model's threshold block run searches each threshold within +-60 mV on each mismatch
       sample's own devices, one comparator a channel; in the model bench flashes 2 and 3 take
       offsets drawn from the measured per-tap sigma with the sample's seed (doc/model.md).
     - Rows sndr_nyquist (5 samples at every corner) and model_agreement at every corner; a
       threshold outside its window fails the run.
   * - 21
     - The model's block runs would not fit in CI.
     - serious
     - A threshold run and a chain run a corner and sample give the parameters; the flash bench
       keeps only flash 2. Their CPU time is in the README.
     - CI wall and CPU time recorded in the README.
   * - 22
     - cells/s1_core.spice holds four ideal wire-estimate capacitors that LVS refuses.
     - minor
     - Removed; the drawn core's extraction takes their place.
     - LVS of signoff/s1_core.toml.
   * - 23
     - cgm_bias's start-up PMOS (W 0.42, L 20) has no valid model bin at ss.
     - minor
     - A stack of four W 0.42, L 5 devices (doc/notes/cgm_bias-startup-device.md).
     - Row bias_startup at every corner, -40 and 85 C, and the planted start-up fault.
   * - 24
     - The three ladders draw about 1 mA from vrefp, twice the supply current, and nothing
       reports it.
     - minor
     - Flashes 2 and 3 use 410 ohm segments, since their preamplifiers draw no channel charge
       from the taps; flash 1 has no ladder since the third round.
     - The whole bench prints reference_ma (no row); stated in the README.
   * - 25
     - The comparator_offset row reads the StrongARM, not the smallest pair used.
     - serious
     - The bench comparator measures the preamplified comparator on its own ladder at every
       corner with 30 samples. Flash 1's comparator (third round) has a larger pair, 4.5 um2.
     - Row comparator_offset.

Third round
-----------

A reviewer with no part in them read the third revision of the plan (a sampled flash 1, stage 1's
gain back toward 8, a calibration on code transitions, a 2.5 MS/s low-power mode and a drawn
stage-2 core) against the specification, working from the kit's model files and the recorded
figures. Cases 27, 28 and 31 concern the low-power mode, which is not built yet; they are pending
and listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - A sampled flash 1 with its top plates at vcm and its capacitors switched to ladder taps
       cannot pass 0.9 V through an NMOS on vddd at ss, -40 C, 1.7 V: a 3.7 ns tracking lag and
       94% of the reference step unsettled at the strobe for taps 6 to 10.
     - serious
     - Top plates at vcmt on the array's top-plate gate net, a PMOS-input comparator, thresholds
       from splitting each side's capacitance k : 16 - k between vrefp and vrefn (cells
       flash1_comp and flash1), so every switch passes a level the array's switches pass.
     - Project row flash1_aperture (bench sampler: the flash's sampling instant against the
       array's at mid-scale and both range ends, every corner: 0.077 ns at worst in the
       clean-clone ``.ci/run`` of 9108e82); flash1_threshold_error from the model's threshold
       block run, every comparator (1.41 mV at worst; 12.2 mV at a crossed corner, pending).
   * - 27
     - In the low-power mode four-times resistors lift G1 to about 9.4 and cut A1's swing,
       because the constant-gm cell runs in moderate inversion.
     - serious
     - Each low-power multiplier from the mode's own operating point.
     - Pending: the low-power mode is not built.
   * - 28
     - In the low-power mode four-times prelatch loads settle nine times slower and move flash 2's
       outer thresholds by 31 to 54 mV.
     - serious
     - Prelatch loads at most twice as long, with the tail halved.
     - Pending: the low-power mode is not built.
   * - 29
     - A first draft budgeted flash 1 at 6 mV sigma at the input; the latch and precharge alone
       take about 4 mV, and larger pairs lower the attenuation a faster than sigma.
     - serious
     - Flash 1 budgeted at 8.5 mV sigma at the converter input, G1 at most 7.9.
     - Project row flash1_offset (bench flash1_comp, 30 samples at every corner, sigma divided by
       the measured a): 8.06 mV at ff in the clean-clone ``.ci/run`` of 9108e82, and 5.2 to
       7.2 mV at the crossed corners; doc/redundancy.md.
   * - 30
     - CI's CPU time stays above its budget once the low-power rows are added.
     - serious
     - Static flash-1 thresholds from a short block run, chain runs cut to the cycles the stage
       fits need, and a table of each bench's CPU time in the README with a speed reference.
     - The clean-clone ``.ci/run`` of commit 9108e82 (2026-12-21): 546.5 CPU-minutes and 86
       minutes of wall time, with each bench's time and the speed reference in the README;
       above the budget, so pending item ci_cpu_time stands.
   * - 31
     - The supply table summed to 655 uA against 486 uA measured, and the low-power column to
       164 uA against 150 uA.
     - minor
     - The table gives the measured total; the split is measured in both modes.
     - Pending for the low-power mode; the whole bench prints the 10 MS/s supply and reference
       currents.
   * - 32
     - The cmloop bench's ideal break drove the error amplifier's gate itself, which hid that
       gate's pole on cms; A2 had 53.6 deg at ss.
     - serious
     - Double injection; smaller error-amplifier input pairs.
     - Row cm_loop_stability; project row cm_loop_method_error.
   * - 33
     - Coefficients fitted at 85 C, 1.9 V and applied at -40 C, 1.7 V miss the 52 dB SNDR row,
       because the stage gains move with temperature and supply.
     - minor
     - The datasheet asks for calibration at the running temperature and supply.
     - A development run of the whole converter, not in CI.
