# Comparators

Two comparators are used. Flash 1 (cells strongarm and flash4) samples the converter input
through 50 ohm and uses the 4-input StrongARM with a delayed precharge release. Flashes 2 and 3
(cells prelatch and flash4p) sample the residue amplifiers' outputs, whose 9 and 36 kOhm could
not absorb the StrongARM's kickback (doc/notes/flash-kickback.md), and use a static 4-input
preamplifier ahead of a latch.

## prelatch

The preamplifier is two NMOS pairs (W 3 um, L 1 um, the smallest input pair in the converter) on
a 2 uA tail from nbias, with 400 kOhm res_high_po loads, a gain of about 4. Its input devices
carry a constant current, so the strobe does not change their channel charge; the latch kicks
only the preamplifier outputs. The latch is the StrongARM's cross-coupled core with its inputs
on the preamplifier outputs, and an SR latch holds the decision.

The bench (benches/prelatch.sp) drives the whole flash4p through 36 kOhm and 150 fF per side,
A2's output, with the references through 10 ohm and nbias from the converter's cgm_bias cell. It searches the trip points of comparators 1,
8 and 15 in 11 bisection steps over +-30 mV around each tap, one strobe per trial, and takes the
offset against the static tap difference. Decision time is at 1 mV beyond the trip point of
comparator 8, slower polarity, with the SR latch preset the other way.

30 mismatch samples at each corner (`make prelatch-offset`, signoff sim, schematic, run on
2026-12-20 with nbias from cgm_bias):

| Corner | sigma tap 15 (mV) | sigma tap 1 (mV) | sigma tap 8 (mV) | decision (ns) | current per comparator (uA) |
|---|---|---|---|---|---|
| tt_27C_1v80 | 7.83 | 8.00 | 6.41 | 0.37 to 0.39 | 1.79 to 2.18 |
| ss_n40C_1v70 | 7.93 | 8.11 | 6.71 | 0.56 to 0.58 | 1.11 to 1.43 |
| ff_85C_1v90 | 7.81 | 8.04 | 6.31 | 0.32 to 0.34 | 2.77 to 3.24 |

The limit is 10 mV sigma. CI runs the 30 samples at ss, -40 C, the largest of the three at every
tap, and the decision time at every corner without mismatch. An earlier version of the bench fed
nbias from an ideal 5.6 uA reference, which held the tail near 2 uA at every corner and gave
6.15 to 7.15 mV; doc/notes/prelatch-bench-bias.md has the comparison.

## strongarm

The StrongARM (cells strongarm and flash4) is measured by benches/comparator.sp on a single
comparator, its inputs behind 50 ohm and its references taken from taps 1, 8 or 15 of the flash
ladder (cell ladder16), with 30 mismatch samples at every corner in CI. Unlike the prelatch bench,
it does not carry the kickback of the other 14 comparators; that was measured separately with a
ramp through flash4 (doc/notes/comparator-kickback.md). From signoff sim
runs of the same cell (schematic): at ss, -40 C, 1.7 V, sigma 7.57, 9.31 and 4.46 mV at taps 15,
1 and 8 with a decision time of 1.42 ns; at tt, 6.35, 7.30 and 4.51 mV and 1.04 ns. The
specification's comparator_offset row is taken on this bench at tap 15, with project rows at
taps 1 and 8; the prelatch's smaller pair has its own rows (prelatch_offset_tap15, _tap1, _tap8).
