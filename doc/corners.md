# Corners

The converter is judged at three locked corners: tt at 27 C and 1.8 V, ss at -40 C and 1.7 V with
high resistors and capacitors, and ff at 85 C and 1.9 V with low ones. Rows with an `at` list run
at -40, 27 and 85 C at each corner. The figures of the first two sections are from runs of
2026-12-21 on the sampled flash 1 and A1's 13-unit first-pair load, on the schematic with the
extracted stage-1 core (capacitance only), without mismatch unless a row says so. The last
section keeps the runs of 2026-12-20 on the tracking flash (4-input StrongARMs on a pre-distorted
ladder) as their record.

## Whole converter

The whole bench converts a calibration record and a test record (64 samples each, -0.35 and
-1 dBFS) and calibrates on the first. Its transient is noiseless, so the SNDR below holds no
thermal noise. The raw SNDR uses the ideal weights of gains 8 and 8. Each run is `make whole-ss`,
`make whole-ff` and `make whole-sf` (the last at sf, -40 C, 1.7 V, the crossed corner where the
tracking flash overflowed its budget), started side by side on 2026-12-21, with the whole bench
as it now stands (no timestep marks; doc/notes/flash1-decision-timestep.md). The tt figures are
CI's (README).

| Corner | Peak error (LSB) | Corrected SNDR (dB) | Raw SNDR (dB) | Supply (mA) | Reference (mA) | A1 peak (mV) | Flash-2 codes (calibration / test) |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.7 V | 0.827 | 59.00 | 46.25 | 0.421 | 0.179 | -282 | 4 to 11 / 4 to 11 |
| ff, 85 C, 1.9 V | 1.091 | 58.51 | 46.71 | 0.626 | 0.221 | -288 | 4 to 11 / 4 to 11 |
| sf, -40 C, 1.7 V | 0.954 | 58.22 | 42.02 | 0.463 | 0.198 | -413 | 2 to 13 / 3 to 12 |

The reference current is drawn from vrefp by the two ladders of flashes 2 and 3 and the sub-DACs
and returns through vrefn. With flash 1's ladder gone it is 0.18 to 0.22 mA, against 0.46 to 0.58
mA with the tracking flash. A1's peak where stage 2 samples it stays inside stage 2's range of
562.5 + 637.5 / G2, about 650 mV; at sf, -40 C it reaches 413 mV, a stage-1 residue of about
55 mV at a gain near 7.5, and flash 2 then uses codes 2 to 13 of 0 to 15.

## Crossed corners

`make crossed` runs each block's shortest bench at the seven corners of sweeps/crossed.toml,
which includes the converter's configuration: ss at 85 C and 1.7 V, ff at -40 C and 1.9 V, ff at
85 C and 1.7 V, sf and fs at -40 C and 1.7 V, ss at -40 C and 1.7 V with low resistors and
capacitors, and ff at 85 C and 1.9 V with high ones. On the sampled flash it ran, on 2026-12-21,
the model's flash-1 block run (bench thresholds), the flash-1 comparator bench, the comparator
and offset benches (each with its 30 samples) and the clock bench at all seven corners; startup
and swing at all seven earlier the same day, on the sampled flash before the last change to the
top1 driver and the bootstraps' gate release, which neither holds;
residue at six and sampler at three, the rest of those two stopped for lack of time. The flash
bench (flash 2 behind the real stages) was not rerun, so flash2_threshold_error at the crossed
corners stands only in the tracking-flash record below (9.4 mV at sf, -40 C). The table is
written by sweeps/crossed_table.py from build/crossed/, at each corner's own temperature.

`make crossed-cmloop` ran again on 2026-12-22, with the bench's double injection and the smaller
error-amplifier input pairs (extracted stage-1 core). The worse of the two CM loops has 64.2 deg at
ff, -40 C, 1.9 V (A2), 65.1 at sf, 65.7 at fs, 66.6 at ss with low passives, and 78.7 to 80.9 deg
at the three hot corners. A1's margin, the smaller of its two stage-2 phases, is 67.9 to 82.2 deg.

The flash-1 comparator meets its offset and decision rows at every crossed corner (5.2 to 7.2 mV
sigma at the converter input, at least 1.20 ns before the DAC step). The static thresholds do
not: at five corners they spread outward from mid-scale, by 12.2 mV at comparators 1 and 15 at ff,
-40 C, 1.9 V (about 2.3% of the span, comparator 8 within 0.01 mV), and by 5 to 9 mV at the
others, where the locked corners give 1.25 to 1.51 mV. The spread is proportional to k - 8, as a
ratio error of the split between the reference and input charge would be. doc/flash.md (section
Timing) describes one such error, a capacitor group still moving onto its reference while the
preamplifier integrates; whether it is the cause at these corners was not run. It is listed.

A1's output common mode misses its 5 mV at two crossed corners: 5.14, 5.01 and 6.09 mV at sf at
-40, 27 and 85 C, and 5.81 and 8.69 mV at ss with low passives at 27 and 85 C (3.60 mV at its own
-40 C). The tracking-flash sweep had shown A2's common mode at sf (5.08 mV), the bias coupling of
doc/notes/res_amp2-cm-bias-coupling.md; with the 13-unit load it is A1's. Listed. The residue gain
now holds at every corner where it ran (7.03 at ss, -40 C with low passives, where the 12-unit load
gave 6.48).

The stage-1 margin of doc/redundancy.md at these corners, with each corner's own comparator sigma
and threshold error and the locked corners' other terms (aperture 1.48 mV, kT/C 1.8 mV, A1 offset
10.55 mV, compression 5 mV, from the clean-clone `.ci/run` of 6e07884) and A1's largest locked-corner
gain of 7.70 (room1 46.7 mV): at ff, -40 C, 1.9 V, 2.5 x 5.68 + sqrt(12.24^2 + 1.48^2 + 1.8^2 +
10.55^2 + 5^2) = 14.2 + 17.1 = 31.3 mV, a margin of 15.4 mV; at ss, 85 C, 16.7 + 14.8 = 31.5 mV,
margin 15.2 mV; at ff, 85 C, 1.7 V, 16.8 + 13.6 = 30.4 mV, margin 16.3 mV. The margin stays positive at every crossed corner where the sweep
measured flash 1. A1's gains where the residue bench ran at the crossed corners, 7.03 to 7.66 over -40 to 85 C,
stay below the 7.70 taken.

## Record of the tracking flash

### Whole converter (tracking flash)

The whole bench converts a calibration record and a test record (64 samples each, -0.35 and
-1 dBFS) and calibrates on the first. Its transient is noiseless, so the SNDR below holds no
thermal noise. The raw SNDR uses the ideal weights of gains 8 and 8, so it falls with the stage
gains of about 7, and the calibration removes that.

| Corner | Run | Peak error (LSB) | Corrected SNDR (dB) | Raw SNDR (dB) | Supply (mA) | Reference (mA) | A1 peak (mV) | Flash-2 codes |
|---|---|---|---|---|---|---|---|---|
| tt | make whole | 0.962 | 58.24 | 42.32 | 0.486 | 0.511 | -363 | 3 to 12 |
| ss | make whole-mismatch-ss, its nominal run | 0.962 | 56.95 | 40.94 | 0.408 | 0.461 | -352 | 3 to 12 |
| ff | signoff sim whole at ff, the command of make whole-ff | 1.054 | 57.06 | 41.91 | 0.597 | 0.578 | -316 | 3 to 12 |

The reference current is drawn from vrefp by the three ladders and returns through vrefn. The
ladders of flashes 2 and 3 have 410 ohm segments since the change for the reference current, and
the converter draws about half the reference current of the first circuits (1.07 mA at tt in a
short run of the whole deck before the change). A1's peak output where stage 2 samples it stays
well inside stage 2's range of 562.5 + 637.5 / G2, about 650 mV. The runs with mismatch are in
doc/redundancy.md.

The first run at ss was lost: it, and the nominal and second-sample runs of a first try at make
whole-mismatch-tt, were killed for lack of memory while eight whole-converter runs shared the
machine with the crossed sweep. The ss figures are from the nominal run of make
whole-mismatch-ss, which is the same deck at the same corner.

These runs are from the circuits before flash 1's ladder was pre-distorted a third and fourth
time (doc/notes/flash1-stage2-pull.md) and have not been repeated. The converter bench now runs
the whole converter at every corner in CI, on one 64-sample record corrected with the model's
coefficients (`.ci/run` of commit 0d194bc):

| Corner | Peak error (LSB) | Corrected SNDR (dB) | Raw SNDR (dB) | Model against transistors (LSB rms) | Flash-1 threshold error (mV) |
|---|---|---|---|---|---|
| tt | 0.64 | 58.61 | 42.33 | 1.44 | 2.5 |
| ss | 0.81 | 58.50 | 40.92 | 1.81 | 5.5 |
| ff | 0.67 | 59.01 | 41.61 | 0.33 | 5.6 |

### Crossed corners (tracking flash)

`make crossed` runs each block's shortest bench at seven corners of sweeps/crossed.toml, which
includes the converter's configuration: ss at 85 C and 1.7 V, ff at -40 C and 1.9 V, ff at 85 C and
1.7 V, sf and fs at -40 C and 1.7 V, ss at -40 C and 1.7 V with low resistors and capacitors, and ff
at 85 C and 1.9 V with high ones. The benches are startup, residue, swing, cmloop, sampler, clock,
strongarm, comparator, flash and offset, which between them exercise every leaf block. The table
below is written by sweeps/crossed_table.py from the figures that make crossed leaves in
build/crossed/, at each corner's own temperature. Benches whose rows run at -40, 27 and 85 C ran
at all three, and the rows with mismatch samples (strongarm, comparator, offset) ran their 30
samples, more than one run a corner needs, because that is what found the StrongARM's offset at
sf, -40 C. The seven flash runs were started side by side from configurations that include
sweeps/crossed.toml, to save time, and so were the repeated residue runs at sf and at ss with low
passives.

The flash-1 figures of this sweep come from the flash bench as it then stood, which measured
flash 1 on stage 1 alone and before its ladder was pre-distorted a third and fourth time. The
flash bench now measures flash 2 only, and `make crossed` runs the model's flash-1 block run
(bench model_flash1) for flash 1 instead; the sweep has not been run again since.

| Row | Limit | ss_85C_1v70 | ff_n40C_1v90 | ff_85C_1v70 | sf_n40C_1v70 | fs_n40C_1v70 | ss_n40C_1v70_rclow | ff_85C_1v90_rchigh |
|---|---|---|---|---|---|---|---|---|
| a1_offset | -10.5 to 10.5 | -10.07 / 8.342 | -9.707 / 8.018 | -10 / 8.275 | -9.765 / 8.094 | -9.722 / 8.038 | -10 / 8.32 | -9.864 / 8.136 |
| a1_swing | at least 0.8 | 1.075 | 0.9381 | 1.063 | 0.8855 | 0.869 | 0.9014 | 1.095 |
| a2_offset | -14.5 to 14.5 | -11.36 / 9.841 | -11.37 / 9.867 | -11.42 / 9.862 | -11.2 / 9.813 | -11.26 / 9.837 | -11.42 / 10.02 | -11.41 / 9.795 |
| bias_startup | at most 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cm_loop_stability | at least 60 | 80.11 | 64.86 | 79.5 | 67.39 | 65.76 | 66.75 | 81.59 |
| comparator_decision | at most 1.5 | 0.5262 | 0.248 | 0.4033 | 0.4524 | 0.4204 | 0.5677 | 0.3112 |
| comparator_offset | at most 10 | 8.352 | 8.564 | 8.211 | 8.613 | 8.766 | 8.753 | 8.227 |
| comparator_offset_tap1 | at most 10 | 4.932 | 5.005 | 4.876 | 5.006 | 5.147 | 5.154 | 4.792 |
| comparator_offset_tap8 | at most 10 | 5.173 | 5.292 | 4.965 | 5.363 | 5.587 | 5.523 | 5.137 |
| flash1_threshold_error | at most 7 | 6.375 | 25 (missed) | 3 | 13.75 (missed) | 5.125 | 5.75 | 13.75 (missed) |
| flash2_threshold_error | at most 6 | 2.741 | 3.682 | 0.9226 | 9.375 (missed) | 3.218 | 5.503 | 1.835 |
| residue_cm2_error | at most 5 | 0.7599 | 3.643 | 1.03 | 5.076 (missed) | 2.874 | 2.928 | 1.453 |
| residue_cm_error | at most 5 | 0.6357 | 0.7982 | 2.951 | 3.86 | 1.268 | 1.779 | 2.023 |
| residue_gain | 6.5 to 8.5 | 6.922 | 6.922 | 6.985 | 6.678 | 6.848 | 6.476 (missed) | 7.334 |
| residue_settling | at most 1 | 0.05509 | 0.1431 | 0.0512 | 0.0207 | 0.1061 | 0.09278 | 0.3451 |
| sampler_delay | at most 0.3 | 0.2515 | 0.122 | 0.1994 | 0.158 | 0.196 | 0.1806 | 0.1906 |
| strobe_lag_max | at most 0.3 | 0.2366 | 0.1558 | 0.1892 | 0.2315 | 0.1959 | 0.2407 | 0.164 |
| strobe_lag_min | at least 0.1 | 0.2265 | 0.1519 | 0.1803 | 0.2181 | 0.1858 | 0.233 | 0.159 |
| strongarm_decision | at most 1.5 | 1.35 | 0.7916 | 0.9636 | 1.113 | 1.243 | 1.417 | 0.8759 |
| strongarm_offset_tap1 | at most 10 | 7.672 | 6.912 | 7.66 | 14.04 (missed) | 7.361 | 9.23 | 6.647 |
| strongarm_offset_tap15 | at most 10 | 6.62 | 6.101 | 6.646 | 11.9 (missed) | 6.34 | 7.518 | 6.072 |
| strongarm_offset_tap8 | at most 10 | 4.66 | 4.37 | 4.738 | 4.704 | 4.415 | 4.466 | 4.59 |

Every block works at every crossed corner: the converter's benches ran to completion, every
comparator found its thresholds, and the bias started. Six rows miss at one or more crossed
corners.

- residue_gain at ss, -40 C with low resistors and capacitors: 6.476 against 6.5. The core bench
  at the same corner gives 6.404, and reruns of its deck by hand with one parameter set changed at
  a time put 3.4% on the low resistors, which raise the constant-gm current and take headroom from
  A1 cold, and 2.3% on the low capacitors, which lower alpha. The first-pair load of 12 units
  leaves 4.9% to the lower limit at the locked corners, less than the 5.6% that this corner takes.
  A load of 12.5 units (one unit in parallel) would keep this corner above 6.5 but give back half
  of stage 1's redundancy margin. Listed.
- flash1_threshold_error at ff, -40 C, 1.9 V: 25 mV; at sf, -40 C and at ff, 85 C with high
  resistors: 13.75 mV (limit 7). The pre-distortion of flash 1's ladder was centred on the locked
  corners, and the pull grows with faster devices, higher supply and a stiffer drive into a higher
  ladder resistance. Listed.
- strongarm_offset_tap1 and _tap15 at sf, -40 C: 14.0 and 11.9 mV sigma against 10 mV. Slow
  NMOS input pairs against fast PMOS latch and precharge devices raise the latch's share of the
  offset at the outer taps, where one input pair is off. Listed.
- flash2_threshold_error at sf, -40 C: 9.4 mV against 6 mV, all end comparators moved outward by
  8 to 9 mV, with A1's output common mode at -8.1 mV in the flash bench. Listed.
- residue_cm2_error at sf, -40 C: 5.08 mV against 5 mV, the bias coupling of the note
  res_amp2-cm-bias-coupling.md. Flash 3's outer thresholds move by twice that, about 0.14 of
  its 75 mV step. Listed.

The redundancy budget of doc/redundancy.md, worked with each crossed corner's own figures, still
fits at ff, -40 C (47 mV of error against 53 mV of room, since the StrongARM sigma is only 6.9 mV
there) and at ff with high resistors (43 against 51 mV). At sf, -40 C it does not: the StrongARM
term alone is 35 mV, and stage 1 adds up to about 61 mV against 55 mV of room. These cases are on
the pending list.
