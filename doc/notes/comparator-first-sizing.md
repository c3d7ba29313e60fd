# Comparator offset and speed of the first sizing

The first sizing (input devices W 3 um, L 1 um, latch NMOS W 1 um, L 0.3 um) gave 5.1 mV offset sigma at tap 8 and 11.4 mV at tap 15 in 30 mismatch samples at tt, against about 7 mV aimed for at the outer taps. A gate-shift sensitivity run split the tap-15 figure into 6.6 mV from the two input devices that stay on and 7.8 mV from the latch NMOS. The kit scales the threshold mismatch of small nfet_01v8 devices up (by 1.7 for W 1 um, L 0.3 um, to 10.6 mV each), and at the outer taps half of the preamplifier gain is lost with the low pair, so 0.5 of the latch mismatch reaches the input instead of 0.2 at tap 8.

A second cut with larger latch NMOS (W 2 um, L 0.5 um) met the offset estimate but decided in 1.67 ns at ss, -40 C, 1.7 V. The xp and xn common mode fell to about 0.8 V before the latch regenerated, where the pfet_01v8 has 0.9 V of VSG and the nfet_01v8 0.8 V of VGS, and both cross-coupled pairs are weak when cold.

The latch NMOS is now W 4 um, L 0.25 um (4.5 mV sigma), the PMOS pair W 3 um, L 0.15 um so that it pulls the common mode back early, and the output inverters and NOR latch were widened.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
