# Sub-DAC switch settling at ss, -40 C

Each unit went to a reference through a series pair, one device gated by the amplify phase and
one by the latched decision (PMOS W 2 um each to vrefp, NMOS W 1 um each to vrefn). At ss, -40 C,
1.7 V the PMOS pair has only about 0.2 V of overdrive at VSG = 1.2 V, and the pair halves it
again in resistance.

## What the waveforms showed

Rerun by hand of the residue deck of signoff sim residue at ss_n40C_1v70, -40 C (schematic,
2026-12-20), code 12, DAC step at 150.6 ns:

- The P side's bottom plates, 0.3 V up to vrefp or down to vrefn, settled by about 156 ns.
- The N side's three units to vrefp had to climb 0.6 V and slewed at about 0.1 V/ns, so the N
  top plate settled only by 160 ns. The slow path is the PMOS pair, not the NMOS one.
- The top-plate difference peaked at 44 mV against 11 mV final, and A1's output overshot its
  -90 mV final value by 63% at 158 ns and came back with A1's own 5 to 6 ns time constant.

A single-unit development deck at the same corner, with 62.5 fF on the plate, gave 8.5 ns to 1% for
a 0.6 V step through the PMOS pair and 2.5 ns for a 0.3 V step through the NMOS pair. Widening
the pairs to 4 and 2 um gave 4.6 and 1.1 ns. Single devices of 4 and 2 um driven by a logic gate
gave 2.1 and 0.6 ns.

## Fix

unit_switch now has one PMOS (W 4 um) to vrefp and one NMOS (W 2 um) to vrefn, whose gates come
from nand(amp, d) and nor(ampb, d), with d the complement of db from a local inverter. db changes
only while amp is low, so both switches stay off through the flash decision. Stage 2 uses the
same cell scaled to its 15.6 fF units (W 1 and 0.5 um). The port list is unchanged.

The drains add about 1.5 fF of junction to each 62.5 fF bottom plate, which moved the sampler
delay from 0.240 to 0.247 ns at ss, 85 C (signoff sim sampler, schematic). The clock lines now
drive small gate inputs instead of the switches, and the strobe lag moved by under 5 ps
(signoff sim clock at ss and ff). The cell has 14 devices instead of 6, and the converter takes
about 17% more CPU time a cycle (the previous residue bench at tt, 27 C: 40.1 s before, 46.8 s
after, one core). The supply current over two cycles of that bench rose from 476.6 to 482.4 uA.

## Result

In the same rerun with the new cell, the bottom plates settle within 2 ns (0.3 V) and 3 ns
(0.6 V) of the step, the top-plate difference within 3.5 ns, and A1's output approaches its final
value without overshoot. On the extracted stage-1 core (signoff sim residue at ss_n40C_1v70,
-40 C, 2026-12-20) the N side's 0.6 V climb ends by 154 ns, 3.5 ns after the step, and at code 15
every bottom plate settles within 2.5 ns.
