# A1 and A2 offset against the redundancy budget

The architecture note (section Budgets) gives A1 9 mV of input-referred offset at 3 sigma, and
stage 2 the same. The offset bench measures each amplifier in its amplify phase, after the
top-plate switch has opened, with both sides' bottom plates held alike, and refers the output
offset to its own stage's input through that stage's residue gain, measured in the same sample.
Both missed at every corner against 9 mV. The budget rebuilt from the measured figures
(doc/redundancy.md) takes 10.5 mV for A1 and 14.5 mV for A2 and closes both stages with margin,
so the rows a1_offset and a2_offset hold those limits.

| Corner | A1 sigma (mV) | A1 3 sigma (mV) | A2 sigma (mV) | A2 3 sigma (mV) | Stage-1 gain | Stage-2 gain |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 3.28 | 9.85 | 4.38 | 13.15 | 7.51 | 7.80 |
| ss_n40C_1v70 | 3.23 | 9.69 | 4.51 | 13.52 | 7.38 | 7.63 |
| ff_85C_1v90 | 3.35 | 10.06 | 4.33 | 12.98 | 7.37 | 7.70 |

The figures are from signoff sim of bench offset with 30 samples at each corner on 2026-12-20
(19:08 to 19:12 UTC), schematic with the extracted stage-1 core (capacitance only). The gains are
sample means. The row's 3 sigma is taken about the mean, so its printed value (mean plus or minus
3 sigma) differs from the column above by the mean, under 0.4 mV.

## Cause

A copy of sample 24 at ss (A2 at -9.7 mV), rerun by hand with the outputs written on 2026-12-20 at
19:12 UTC, shows A2's output difference at -76.9 mV at the end of stage 2's track phase, with its
top plates held at vcmt, and at -76.6 mV when flash 3 strobes. The top-plate switch's charge injection therefore
adds well under 1 mV, and the offset belongs to the amplifiers.

A run without mismatch at tt that shifts the threshold of one device at a time by 1 mV (operating
point in the track phase, schematic core, 2026-12-20 at 19:35 UTC) gives the output offset per mV:

| Device | A1 (mV/mV) | A1 area (um2) | A2 (mV/mV) | A2 area (um2) |
|---|---|---|---|---|
| first pair | 8.30 | 10 | 9.11 | 10 |
| first-pair tail | 5.03 | 32 | 5.55 | 8 |
| second pair | 2.53 | 22.4 | 2.44 | 5.6 |
| second-pair tail | 5.29 | 112 | 5.10 | 28 |
| CM current source | 1.94 | 80 | 1.86 | 20 |

Weighted by 1/sqrt(area), as Pelgrom's law would have it with one coefficient for every pfet, the
first pair carries about 84% of A1's transistor offset variance. In A2 the first pair carries about
58% and its tail sources, at a quarter of A1's area, about 27%, with the second pair and its tails
most of the rest. Resistor and bias mismatch are not in this split.

## Fix

Not made, because the amplifiers are outside the bench. The split points at two changes:

- A2's first-pair tails at A1's size or longer (same current), which would remove most of their
  27% share;
- more first-pair area in both amplifiers. To reach 9 mV, A1's variance must fall by about 17% and
  A2's by about 53%, and each added um2 of first pair lowers alpha and the residue gain.

Until then the redundancy budget has to carry the measured 10 mV for A1 and 13.5 mV for A2.
