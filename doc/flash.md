# Flash thresholds

Flash 1's thresholds are measured by the model's flash-1 block run (benches/model_flash1.sp),
which the converter bench runs at every corner and which holds the row flash1_threshold_error.
It is stage 1 behind the 50 ohm input sources with stage 2 on A1, on the converter's clocks at
10 MS/s, so each comparator works with its 14 neighbours, its real source and ladder impedances,
and stage 2 on A1. Its search is in doc/model.md, and the section With
stage 2 on A1 below has its results.

The flash bench (benches/flash.sp) finds the 15 thresholds of flash 2 inside the clocked
converter. It drives s1_core through two bootstraps and 32 unit switches wired as in stage 1,
with the sub-DAC code held at 8 in place of flash 1's decisions, and carries stage 2 (assembly
stage2) on A1's outputs, with its own clock_buf and cgm_bias as in the converter. A1 thus sees
the real switch-over at the start of each amplify phase and runs at its real output common mode,
and flash 2 sees A1 through stage 2's sampling load. The chain repeats the wiring of stage 1
without its flash, so it must follow any change to the sampler in assembly stage1.

Until the model was built, the flash bench also ran stage 1 alone as a second chain (chain a)
for flash 1. The search below and the two result tables after it come from that arrangement.

## Search

Every 100 ns cycle is one trial for each flash. The input levels change 2 ns into the track
phase, flash 1 strobes at 48 ns and flash 2 at 98 ns, and the transient is paused at 99.7 ns to
read both decisions and to set the next levels with alter. A trial in which the latch nodes and the
SR latch of the comparator under test are not at opposite rails fails the run.

Flash 1's threshold is taken at its differential source level. Flash 2's threshold is A1's output
difference when top2 falls, just ahead of flash 2's strobe, because the strobe and the stage-2
top-plate switch kick A1's outputs by a few mV within the next 0.3 ns. The error of comparator k is
its threshold less (k - 8)/8 of the reference span at the bench's vrefp and vrefn nodes. The
static drop of the references into the ladders (about 15 mV of the 600 mV span) scales the sub-DAC
by the same amount, which the calibration absorbs, so it is not counted as error.

The first four cycles let the bias and A1's common-mode loop settle, and the next two put A1's
output near +-450 mV to map chain b's input onto flash 2's input. The comparators of each flash are
then searched in turn inside a window of +-60 mV around the ideal threshold:

- the first trial is at the ideal threshold plus the error found for the previous comparator, or
  minus the error of the mirror comparator 16 - k once that is known;
- steps of 2, 4, 8 mV and so on, the last one at the window's edge, look for the other decision;
- bisection then closes the bracket to 0.5 mV or less.

A comparator that keeps one decision over the whole window, or has no 0.5 mV bracket after 14
trials, fails the run, and the run is bounded at 220 cycles. With these rules a corner takes 92 to
99 cycles and 8.4 to 9.1 CPU-minutes, against 130 cycles for a plain bisection of 8 trials per
comparator.

## Results

Errors in mV at flash 1's input and at flash 2's input (A1's output difference), from signoff sim of
bench flash at each corner on 2026-12-20, started at 19:24 (tt), 19:05 (ss) and 19:16 UTC (ff). The
circuits are schematics except the stage-1 core, which is its extracted layout (capacitance only).

| Comparator | Flash 1, tt | Flash 1, ss | Flash 1, ff | Flash 2, tt | Flash 2, ss | Flash 2, ff |
|---|---|---|---|---|---|---|
| 1 | -9.75 | -1.38 | -0.63 | 0.39 | -5.24 | 3.85 |
| 2 | 0.63 | 6.75 | 6.75 | 0.02 | -5.03 | 3.11 |
| 3 | 7.25 | 12.63 | 10.38 | -0.70 | -5.14 | 2.31 |
| 4 | 10.13 | 15.50 | 11.25 | -1.24 | -4.71 | 1.54 |
| 5 | 9.75 | 13.88 | 9.63 | -1.82 | -4.65 | 0.89 |
| 6 | 7.38 | 10.25 | 7.00 | -1.86 | -4.24 | 0.53 |
| 7 | 3.75 | 5.13 | 3.63 | -1.54 | -3.10 | 0.01 |
| 8 | 0.00 | 0.38 | -0.13 | -0.21 | 0.13 | -0.08 |
| 9 | -3.88 | -6.00 | -3.75 | 1.54 | 3.01 | -0.12 |
| 10 | -7.50 | -11.13 | -7.13 | 1.92 | 4.37 | -0.17 |
| 11 | -9.88 | -14.25 | -10.00 | 1.54 | 4.77 | -0.89 |
| 12 | -10.25 | -15.63 | -11.38 | 1.13 | 4.78 | -1.70 |
| 13 | -7.63 | -12.75 | -10.50 | 0.64 | 4.90 | -2.30 |
| 14 | -0.75 | -7.13 | -6.88 | 0.11 | 4.95 | -2.95 |
| 15 | 9.63 | 1.25 | 0.50 | -0.74 | 4.93 | -4.02 |

| Figure | tt | ss | ff |
|---|---|---|---|
| flash1_error_mv (largest magnitude) | 10.25 | 15.63 | 11.38 |
| flash2_error_mv (largest magnitude) | 1.92 | 5.24 | 4.02 |
| reference_span_mv | 585.5 | 587.0 | 583.6 |
| a1_cm_mv, A1's output CM less vcm when stage 2 samples | -4.63 | -5.77 | -3.08 |
| flash2_gain, chain b input to A1 output | 7.49 | 7.30 | 7.36 |
| cycles | 99 | 96 | 92 |
| CPU time (min) | 8.9 | 9.1 | 8.4 |

A positive error below mid-scale (comparators 1 to 7) and a negative one above it mean a threshold
pulled toward mid-scale. Flash 1's inner thresholds are pulled inward by up to 15.6 mV at ss, far
beyond the 3 mV that the architecture note (section Budgets) gives ladder error and kickback
together. Its end thresholds are pushed outward by about 10 mV at tt and stay within 1.4 mV at ss
and ff. Flash 2 stays within 5.3 mV at every corner. Its end thresholds move outward at ss and
inward at ff, although A1's output common mode is low at both, so the common mode is not its only
term. The note Flash thresholds outside the redundancy budget has the causes.

## With the pre-distorted ladder

Flash 1's ladder is now pre-distorted by the pull above (doc/redundancy.md, section What changed),
and the ladders of flashes 2 and 3 have 410 ohm segments. Errors in mV from the second round of
signoff sim of bench flash at each corner (2026-12-20, runs ending at 20:24 UTC, schematic with the
extracted stage-1 core):

| Comparator | Flash 1, tt | Flash 1, ss | Flash 1, ff | Flash 2, tt | Flash 2, ss | Flash 2, ff |
|---|---|---|---|---|---|---|
| 1 | -5.38 | 2.62 | 3.62 | 1.16 | -3.82 | 4.02 |
| 2 | -3.75 | 2.00 | 2.50 | 0.07 | -3.99 | 3.48 |
| 3 | -3.12 | 2.12 | 0.12 | -0.44 | -4.06 | 2.39 |
| 4 | -3.00 | 2.25 | -1.75 | -0.85 | -4.40 | 1.79 |
| 5 | -2.62 | 2.38 | -2.88 | -1.43 | -4.28 | 1.21 |
| 6 | -1.75 | 2.00 | -2.50 | -1.60 | -3.84 | 0.74 |
| 7 | -0.88 | 0.62 | -1.12 | -1.38 | -2.91 | 0.57 |
| 8 | -0.12 | -0.62 | 0.12 | -0.10 | 0.11 | -0.08 |
| 9 | 0.75 | -0.75 | 1.00 | 1.29 | 3.09 | -0.13 |
| 10 | 1.62 | -1.88 | 2.12 | 1.56 | 3.96 | -0.75 |
| 11 | 2.50 | -2.25 | 2.50 | 1.49 | 4.34 | -1.30 |
| 12 | 2.88 | -2.62 | 1.62 | 0.91 | 4.54 | -1.88 |
| 13 | 3.00 | -2.50 | -0.25 | 0.51 | 4.19 | -2.62 |
| 14 | 3.62 | -2.38 | -2.62 | -0.53 | 3.89 | -3.43 |
| 15 | 5.25 | -2.75 | -4.00 | -1.31 | 3.42 | -4.19 |

The largest errors are 5.38, 2.75 and 4.00 mV for flash 1 and 1.60, 4.54 and 4.19 mV for flash 2
at tt, ss and ff. The rows flash1_threshold_error (at most 7 mV) and flash2_threshold_error (at
most 6 mV) hold them, with limits from the redundancy budget. The crossed corners are in
doc/corners.md.

## Repeatability

Two runs at tt with a plain bisection (18:25 UTC, on the circuits as they stood then, with the
schematic stage-1 core), one with the trapezoidal and one with the Gear integration method, agreed within one bisection step (0.47 mV) on flash 1 and
within 0.54 mV on flash 2. A plain bisection and the stepped search above, run on the same circuits
at tt (18:25 and 18:52 UTC), agreed within 0.5 mV on flash 1 but differed by up to 2 mV on flash 2,
because A1's output common mode at the sampling instant depends on the residues of the preceding
cycles and so on the order of the trials. Flash 2's figures therefore carry about 2 mV of spread
from the search itself.

## With stage 2 on A1

Flash 1 is now measured by the model's flash-1 block run, which carries stage 2 on A1 and flash
3's ladder on the references as the converter does. With stage 2 on A1, flash 1's outer
thresholds sit about 10 mV closer to mid-scale at tt than on stage 1 alone
(doc/notes/flash1-stage2-pull.md), so the ladder was
pre-distorted twice more from this run with python3 -m bauvik.ladder, to the lengths 0.63, 0.5,
0.56, 0.63, 0.715, 0.77, 0.805 and 0.83 um. Errors in mV from the converter bench's block runs
in the `.ci/run` of commit 0d194bc (2026-12-20, brackets of 0.25 mV, schematic with the extracted
stage-1 core):

| Comparator | tt | ss | ff |
|---|---|---|---|
| 1 | -2.50 | -5.37 | 5.50 |
| 2 | -1.38 | -5.25 | 5.62 |
| 3 | -1.00 | -3.37 | 3.75 |
| 4 | -1.12 | -1.12 | 1.38 |
| 5 | -1.00 | 1.00 | 0.00 |
| 6 | -0.88 | 0.62 | -0.62 |
| 7 | -0.75 | 0.50 | -0.75 |
| 8 | -0.12 | 0.12 | -0.12 |
| 9 | 0.88 | -0.13 | 0.62 |
| 10 | 0.75 | -1.25 | 0.50 |
| 11 | 0.88 | -0.88 | -0.12 |
| 12 | 1.00 | 0.75 | -1.50 |
| 13 | 0.62 | 3.00 | -3.63 |
| 14 | 1.25 | 5.38 | -5.50 |
| 15 | 2.38 | 5.50 | -5.38 |

The reference spans were 589.6, 590.6 and 588.2 mV, and the runs took 77, 87 and 83 cycles.
The outer errors now have opposite signs at ss and ff, about 5.5 mV each way, which is the
centring that the ladder calculation aims at; the row flash1_threshold_error (at most 7 mV) holds
them.
