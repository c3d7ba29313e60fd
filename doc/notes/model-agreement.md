# Model against transistors, the first attempts

The row model_agreement asks that the model's uncorrected codes (64 B1 + 8 B2 + B3) stay within
1.5 LSB rms of the transistors' on the converter bench's 64-sample record. A flash-1 decision
on the other side of a threshold costs about 9 LSB there, because the stage gains of about 7
leave the raw weights 64 and 8 short; one such sample alone gives 1.1 LSB rms. Each attempt below
is one `signoff sim` of bench converter on 2026-12-20 (schematic with the extracted stage-1
core, no mismatch).

| Attempt | Block runs | tt | ss |
|---|---|---|---|
| 1 | flash-1 search on stage 1 alone, stage fits from a whole-converter run at 27 set levels | 2.43 LSB, 11 samples differ | not run |
| 2 | flash-1 search with stage 2 on A1, stage fits from the same run, ladder pre-distorted again | 1.89 LSB, 48 samples differ | not run |
| 3 | as 2, with flash 3's ladder on the references | 1.44 LSB, 7 samples differ | 1.81 LSB, 12 samples differ |
| 4 | as 3, thresholds and decision instant closed to 0.25 mV in the converter bench | 1.44 LSB (attempt 3's run; not rerun) | 1.81 LSB, 12 samples differ |

- Attempt 1 missed the outer flash-1 decisions, since stage 2 pulls flash 1's outer thresholds
  by about 10 mV (doc/notes/flash1-stage2-pull.md).
- Attempt 2 put B3 one code off in three quarters of the samples, most of all near full scale.
  The block run's reference span was 0.28% above the converter's, because flash 3's ladder was
  missing, and every DAC level measured in the run carried that scale. At code 15 it moves the
  stage-1 residue by 1.6 mV, which is about one flash-3 step at A2's output.
- Attempt 3 missed two samples at ss by 10 LSB each. At the decision instant the input lay 0.1
  and 0.6 mV from a flash-1 threshold, inside the 1 mV bracket of the search, and the other ten
  samples differ by one code.
- Attempt 4 left the same two samples at ss on the wrong side. With 0.25 mV brackets the input at
  the decision instant (1.10 ns after the sampling instant, measured on comparator 8) lies 0.63
  and 0.50 mV beyond thresholds 5 and 11, and the transistors decided as if it lay about 0.6 mV
  short of them, as an instant about 0.04 ns earlier would give. The same bench met the row at ff
  (0.33 LSB, 7 samples one code apart). A decision instant measured at every tap, or at taps 1,
  8 and 15 and interpolated, is the next step; we have not built it, and the row stays on the
  pending list at 1.81 LSB.
