# A2 offset with a quarter-size first pair

A2 built as a strict quarter of A1 (first pair W 5 um, L 0.5 um) showed 5.2 mV sigma of offset at its top plates in 30 mismatch samples, about 17 mV at 3 sigma at the stage-2 input, against the 9 mV that the redundancy budget gives stage 2.

We kept A1's first pair (W 20 um) in A2 at a quarter of the current. Its gate capacitance lowers the stage-2 alpha from 0.93 to 0.86, and the first-pair load was trimmed from 54 to 51 units to hold the stage-2 gain near 7.9. The offset is now 2.7 mV sigma at the top plates, 9.4 mV at 3 sigma at the stage-2 input, which is still slightly above 9 mV. With it, the stage-2 error sum of the architecture note (section Budgets) becomes 27.0 mV against the 26.8 mV budgeted, of the 37.4 mV available.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
