# Residue bench at the end codes

The residue_settling row was read on a 0.13 V output step at code 12, in a cycle whose code equaled
the last one. The hardest steps were never measured: a residue at the edge of the redundancy at
code 0 or 15, where the P and N arrays switch the least alike sets of units, and A1 must first
pull stage 2's bottom plates away from the references of the opposite end code.

## Bench

benches/residue.sp keeps its two samples in segment 12 for the gain and adds three samples at
-620, +620 and -620 mV. Flash 1 gives codes 0, 15 and 0, and with the references drawn down by the
ladders (about 0.58 V between them) the residues come out at +-75 to +-81 mV. The last two samples
have 198 ns amplify phases, and each is read 40 ns after its DAC step against its value at the end
of the phase. settling_pct is the worse of the two polarities. The bench refuses to print a
figure if either end-code residue is outside 40 to 110 mV, so a wrong flash code cannot pass as a
settled step. cm_error_mv now also reads the first end-code samples, and cm2_error_mv reads A2's
output CM 0.5 ns before flash 3's strobes.

A first version used +-637.5 mV, which with the drawn-down references gave 93 mV residues and
drove A2 past its range, and it read A2 at the strobe's 50% point, where the strobe's own kickback
had already moved A2's outputs by 10 mV (ff, -40 C). Both were changed before any figure was kept.

The bench simulates 900 ns instead of 760 ns. One run takes 65 to 110 s of CPU time at ss with
the new unit switches, against about 60 s before.

## What the waveform shows

Rerun by hand of signoff sim residue at ss_n40C_1v70, 85 C (schematic, 2026-12-20), the worst
settling point: at the step to code 0 at 700.5 ns, A1's output first swings to +0.22 V, pulled
by stage 2's bottom plates that still hold code 15's references, then falls to -0.586 V. The
top-plate difference settles within 1.5 ns. At 40 ns the output is 1.1 mV short of its final
value (0.19%).

## Results

| Corner (2026-12-20, extracted stage-1 core) | settling_pct, worst of 3 temperatures | Where |
|---|---|---|
| ss_n40C_1v70 | 0.37% | 85 C, negative step |
| tt_27C_1v80 | 0.20% | -40 C, positive step |
| ff_85C_1v90 | 0.26% | -40 C, positive step |

From signoff sim residue at each corner. The old bench gave 0.76% at ss, -40 C in the last signoff
run (schematic, before the switch and bootstrap changes).
