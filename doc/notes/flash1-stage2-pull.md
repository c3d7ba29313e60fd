# Flash 1's thresholds move with stage 2 on A1

The converter bench's first run at tt (signoff sim converter, 2026-12-20) put model and
transistors 2.4 LSB rms apart on the 64-sample record, against the specification's 1.5 LSB.
Eleven samples differed, and five of them by 8 or 9 raw LSB, each a flash-1 decision on the
other side of a threshold. Two of those inputs sat 10 mV inside flash 1's outer thresholds as the
model's block run had found them, at a slope too small for the decision instant to explain it.

## Cause

The flash-1 block run was stage 1 alone, with A1 loaded by a 0.6 pF estimate, as chain a of the
flash bench had been. The ladder's pre-distortion had been computed from the same chain. A run of
the whole converter at set input levels (the model's chain deck with alternating and constant
levels of +-505 to +-525 mV, by hand, tt) put threshold 15 between 510 and 515 mV and threshold 1
between -515 and -510 mV, where the block run gave 524.9 and -525.4 mV. The previous sample's
level made no difference. Flashes 2 and 3 on their strobes and ladders, added to the block run,
changed nothing once the span was accounted for. Stage 2 on A1, added in their place, moved
threshold 15 to 515.2 mV and threshold 1 to -515.7 mV, within 1 mV of the converter.

The path is not settled. The bench's reference nodes stay within 0.02 mV from 47.5 to 52 ns
while flash 1 decides (the converter bench's tt flash-1 deck from the .ci/run of commit 0d194bc,
rerun by hand for six cycles with a wrdata of vrefp, vrefn and comparator 15's latch nodes), so
the pull does not come through them. The same deck at ss, rerun by hand for eight cycles, shows
the same: the span stays within 0.01 mV, comparator 8's latch splits at 49.7 to 50.2 ns on its
near-threshold trials, 0.3 ns ahead of the DAC step at 50.5 ns, and A1's output moves by less
than 0.3 mV between 90.5 and 97.5 ns. Stage 2 also loads the clock buffer's phase outputs, which
flash 1's strobe and the sampler share. We have not compared the clock edges or the ladder taps
of the two runs.

With stage 2 present the errors against (k - 8)/8 of the span were at most 2.5 mV at tt and
3 mV at ss, but 10.5 mV at ff (comparators 1, 2, 14 and 15), above the 7 mV of the
flash1_threshold_error row.

## Fix

- The model's flash-1 block run (benches/model_flash1.sp) carries stage 2 on A1 as in the
  converter. It is now the only measure of flash 1's thresholds, and the flash1_threshold_error
  row reads it through the converter bench. The flash bench keeps flash 2.
- The ladder was pre-distorted a third time with python3 -m bauvik.ladder from the block run's
  logs at tt, ss and ff, which predicted a worst error of 5.75 mV. The lengths went from
  0.79, 0.5, 0.57, 0.67, 0.775, 0.865, 0.91, 0.915 um to 0.59, 0.5, 0.555, 0.635, 0.725, 0.77,
  0.83, 0.835 um. The block run then gave the errors in doc/flash.md.

The pull itself is left in place, since its path is not found.
