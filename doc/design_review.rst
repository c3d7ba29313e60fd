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
     - Row cm_loop_stability; project row residue_cm_error at -40, 27 and 85 C (pending: 10.56 mV
       at ff, -40 C against 10 mV).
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
     - NMOS-input StrongARM in every flash.
     - Project row comparator_decision (1 mV overdrive, 1.5 ns, every corner).
   * - 5
     - A 10.2-bit output word wraps or clips the positive peaks at gains of 8.5.
     - serious
     - 13-bit saturating output, table pins with 11 integer bits.
     - Pending: datapath bench cases at full scale and over range.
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
     - Row residue_settling at 85 C (schematic now, extracted core pending).
   * - 8
     - The CPU estimate left out the model's block runs.
     - minor
     - Per-comparator ramps of +-25 mV, the longest path budgeted.
     - CI wall time recorded in the README.
   * - 9
     - At -1 dBFS the outer codes of flash 1 can be missed, and the fit becomes singular.
     - serious
     - Calibrate on a -0.35 dBFS record, refuse a record with a missing B1 code.
     - pytest: the missing-code record must fail.
   * - 10
     - The model samples at the ideal instant while the transistors lag by about 0.25 ns.
     - serious
     - Sampler delay and decision instants are model parameters from block runs.
     - Pending: row model_agreement.
   * - 11
     - A strobe that leads its sample by 0.1 ns leaves about 13 mV of kickback on the sample.
     - serious
     - Each strobe is taken from its own top-plate gate net and lags it.
     - Project rows strobe_lag_min and strobe_lag_max at every corner.
   * - 12
     - 15 comparators sized for 5 mV load A1 and A2 so that they miss 1% settling.
     - serious
     - A1's load budgeted at 0.6 pF, flash 3 may use a smaller pair, model gains read at the strobe.
     - Row residue_settling (A1 with its real next stage); pending row model_agreement.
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
       comparator_offset_tap8 at every corner with 30 mismatch samples; prelatch rows at the
       three taps with 30 samples at ff in CI and at every corner in make prelatch-offset.
