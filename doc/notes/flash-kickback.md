# Flash kickback on the residue amplifier outputs

The first whole-converter run at tt (bench whole, schematic) gave 4.7 LSB of peak error and
41.4 dB corrected SNDR, with B2 taking only the codes 7 and 8. A debug run of the same netlist
showed that at each flash-2 and flash-3 strobe the A1 and A2 outputs jumped: on A2's output the
common mode fell by 0.27 V and the differential shrank from -0.42 to -0.23 V within 0.5 ns, and
A1's output lost about a third of its differential.

The cause is the 4-input StrongARM. When its tail turns on, each input device forms its channel
and takes a charge from its gate in proportion to its overdrive. The 15 comparators of a flash
take about 250 fF worth of such charge from one node. The converter input (50 ohm) and the ladder
taps (100 ohm) recover within the comparator's release delay, but A1 (9 kOhm) and A2 (36 kOhm)
do not, so the signal side is squeezed while the reference side is not, and the thresholds move by
far more than the redundancy. A ramp test of flash4 through 36 kOhm and 150 fF put the thresholds
off by up to 450 mV. Dummy devices on the strobe that return the channel charge cut the error to
about 50 mV at one size and overcompensated at a size 15% larger, too sensitive to hold over corners.

The fix is a static preamplifier ahead of the latch for flashes 2 and 3 (cells prelatch and
flash4p). Its input pair carries a constant current, so the strobe does not change its gate charge,
and the latch kicks nodes that already carry the difference between input and tap, where a
proportional squeeze cannot flip a decision. Flash 1 keeps the StrongARM, whose input is still
moving at the strobe and would be delayed by a preamplifier.

With flash4p in flashes 2 and 3, the whole bench at tt (signoff sim whole, schematic,
2026-12-20) gave 0.80 LSB of peak error, 59.7 dB corrected and 55.1 dB raw SNDR, against 4.7 LSB
and 41.4 dB before. The same change lowered the A1 output CM error at ff, -40 C from 15.56 to
10.56 mV (doc/notes/s1_core-cm-step.md). The worst stage-1 settling in the signoff run with
flash4p is 0.76% (ss, -40 C), within the 1% row.
