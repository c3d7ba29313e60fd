# StrongARM output latch loading

The first cell drove a NAND SR latch straight from the StrongARM outputs xp and xn. At tt without mismatch, a +1 mV input made xn fall, so q stayed low and the comparator decided the wrong way. The two NAND inputs do not load xp and xn alike: with the latch holding q low, the NMOS on the xp side has its channel on and its source at ground, while the one on the xn side has a floating source. At 1 mV that load difference outweighs the input.

Each output now drives a small inverter, and the inverters set a NOR latch. Both inverters see the same state during precharge, so xp and xn are loaded equally whatever the latch holds.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
