# Flash thresholds outside the redundancy budget

The flash bench puts flash 1's inner thresholds 10.3 mV (tt), 15.6 mV (ss) and 11.4 mV (ff) away
from their ideal values, toward mid-scale, and flash 2's thresholds within 1.9, 5.2 and 4.0 mV.
The architecture note (section Budgets) gives ladder error and kickback recovery 3 mV together, so
both flashes miss it, flash 1 by a factor of 3 to 5. The figures are from signoff sim of bench
flash on 2026-12-20 (tt at 19:24, ss at 19:05, ff at 19:16 UTC), schematic with the extracted
stage-1 core, and the document Flash thresholds lists them all.

## Flash 1

A copy of the ss run's deck that writes the ladder taps, the inputs and comparator 4's internal
nodes, stopped after 36 cycles (rerun by hand on 2026-12-20 at 19:31 UTC), shows the cause in the
cycles that search comparator 4:

- When the 15 tails turn on at the strobe, the ladder's middle taps dip by up to 185 mV (tap 8)
  and recover through the 100 ohm segments. At the delayed precharge release, 0.65 ns after the
  strobe at ss, tap 8 is still 10 mV low.
- During integration the falling drains pull the taps down again, by up to 25 to 42 mV at taps 4
  to 12 and up to 7 and 12 mV at taps 1 and 15, through the input devices' gate-drain capacitance.
- The upper taps dip more than the lower ones. The difference tap 4 - tap 12 that comparator 4
  compares against shrinks by 5 to 14 mV during integration, while the input behind 50 ohm moves
  by about 5 mV. The threshold follows the shrunken difference toward mid-scale.

The end comparators see the smallest dip, and at tt they are pushed outward by about 10 mV
instead. The static drop of the references is not part of these errors.

Fixed by pre-distorting flash 1's ladder. The segment lengths of ladder16 are parameters, and
flash4 sets them so that each tap sits outward by half of the pull, taken midway between the three
corners. Two rounds of `signoff sim flash` at tt, ss and ff (2026-12-20, runs ending at 20:12
and 20:24 UTC) brought the largest error from 10.3, 15.6 and 11.4 mV to 5.4, 2.8 and 4.0 mV. The remaining
spread between corners is about 9 mV at the end comparators, so a third round would gain little.
The pull depends on the corner more than the three locked corners show: at ff, -40 C, 1.9 V it is
25 mV, at sf, -40 C and at ff with high resistors 13.75 mV (doc/corners.md).

A copy of the tt deck of the flash bench from the clean-clone CI run (2026-12-20), cut to 30
cycles and rerun by hand with the taps, inputs and comparator 1's latch nodes written, shows the
same mechanism with the pre-distorted ladder: at the strobe tap 8 dips by 200 mV and tap 1 by 40
mV, comparator 1's reference difference is back within 2 mV of its static value when the
precharge lets go, and it moves by about 12 mV for 0.2 ns while the latch nodes fall. The static
difference of taps 1 and 15 now sits at -516.2 mV, and the comparator trips with the input 5 to 6
mV below it, the -5.4 mV that the bench reports at tt.

## Flash 2

In the first run of the bench (tt, 2026-12-20 at 18:10 UTC, with the unit switches and the stage-2
input drive as committed then) A1's output common mode was +11 mV when stage 2 sampled, and flash
2's thresholds were pulled toward mid-scale by 9.6 to 19.8 mV, most at the end comparators. A copy
of that deck that writes A1's outputs and comparator 1's preamplifier outputs showed the
preamplifier outputs settled (0.4 mV of movement in the last 3 ns before the strobe) and balanced
with A1's output at -490 mV instead of the ideal -512 mV, the 2 dCM that case 17 of the design review predicts for the end taps, where two of the
four input devices are off. The comparator bench confirms the factor on a lone comparator: an input
common mode of 0.91 V instead of 0.9 V moves the trip points at taps 1 and 15 by 20.0 mV toward
mid-scale (tt, 2026-12-20 at 19:13 UTC).

With the unit switch that drives each reference through one switch gated by logic and the stage-2
boost capacitors charged from vcm (both in the cells from 18:16 UTC), A1's output common mode at
that instant is -4.6 mV (tt), -5.8 mV (ss) and -3.1 mV (ff), and flash 2's errors fall to the
figures above. They are not 2 dCM alone: from the common mode alone the end thresholds would move
outward by 6 to 12 mV, and they move outward by 5.2 mV at ss and inward by up to 0.7 mV at tt and
4.0 mV at ff. A second term, 6 to 10 mV toward mid-scale at the end comparators, is not separated yet. A1's
outputs step by about 2 mV within 0.3 ns after top2 falls, which the comparator sees and the bench
does not count, and that explains part of it at most.

Flash 2 now needs about 5 mV in the budget, and only while A1's output common mode stays within a
few mV of vcm at the sampling instant. With the ladders of flashes 2 and 3 at 410 ohm a segment
(w 1.41 um) the errors were 1.6, 4.5 and 4.2 mV at tt, ss and ff (same runs).
