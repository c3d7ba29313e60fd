# A2 output common mode and the bias lines

The residue bench now prints cm2_error_mv, A2's output CM against vcm 0.5 ns before flash 3's
strobes. A2 does not have A1's fault: its only load is flash 3's static preamplifiers, so nothing
kicks its outputs when a stage starts to track. In ordinary cycles A2's CM stays within 1 to 3 mV.
The worst figure comes after a cycle in which A1 swings to an end code.

| Corner (signoff sim residue, 2026-12-20, extracted stage-1 core) | -40 C | 27 C | 85 C |
|---|---|---|---|
| ss_n40C_1v70 | 2.81 mV | 1.32 mV | 0.40 mV |
| tt_27C_1v80 | 4.47 mV | 2.86 mV | 1.56 mV |
| ff_85C_1v90 | 3.77 mV | 2.46 mV | 1.18 mV |

## Cause

Rerun by hand of the tt, -40 C deck with A2's outputs, control node, nbias and pbias written: while
A1's output sits at -0.55 V (360 to 398 ns), nbias rises by 0.48 mV and pbias falls by 0.35 mV, and
when A1 returns to its track level pbias overshoots by 0.58 mV. pbias copies nbias through M5, and
A2's tails turn a 0.5 mV step of pbias into 2 to 3 mV of output CM, which its slow loop leaves in
place through the next amplify phase: A2 sat at +2.2 mV while tracking and at -4.5 mV at the
strobe of that sample. We did not isolate the path into nbias. The likely one is the 15
preamplifier tails of flash 2, which hang on nbias and whose drains follow A1's swing. With the loop's control node held, A2's output CM moves by only 0.3 mV over +-0.44 V
of output swing (DC sweep of A2 alone at tt, -40 C), so A2's own nonlinearity is not the cause.

## Tried and not kept

A 2 pF MIM reservoir on nbias in cgm_bias lowered A2's worst figure to 2.77 mV at tt and 2.63 mV at
ff, and A1's settling at tt, -40 C from 0.20% to 0.04%. At ss it made A1 worse: CM error 3.75 mV
at 85 C instead of 2.91 mV, settling 0.45% instead of 0.37% (signoff sim residue at the three
corners, extracted stage-1 core, 2026-12-20). The slower bias line keeps the disturbance alive
at the sampling instant, so we took it out.

## Open

The disturbance should not reach the amplifiers' bias at all: flashes 2 and 3 need their own
nbias branch from cgm_bias, apart from the one that feeds pbias and the error amplifiers. That
changes cgm_bias's ports, which every bench that instances the cell uses, and is left for a
change that updates them together.
