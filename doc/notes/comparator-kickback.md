# Flash thresholds moved by kickback

With 2 kohm ladder segments, the single-comparator bench found no trip point at tap 15 within 40 mV of the tap. At the strobe the reference gate on tap 15 dipped by 77 mV, while the input gate behind its 50 ohm source moved by 1 mV. In flash4 with 100 ohm segments and the plain StrongARM, the thresholds at tt were off by 26 mV at tap 15 and 109 mV at tap 12, and the middle of the ladder dipped by 125 mV.

When the tails fall, each input device draws its channel charge from its gate. Thirty gates do so at once on the ladder, which is held only at its ends, and the upper taps draw more because their gates sit higher. The comparator integrates during the dip. Decoupling capacitors on every tap (200 fF to 1 pF) made it worse, since the ladder then recovers more slowly, and 1 pF turned the error at tap 15 to +22 mV because the shared inputs then dipped more than the taps.

We delay the release of the precharge devices by about 0.4 ns after the tail turns on, so the channel charge is drawn while the latch is still held and the taps recover before integration starts. The ladder segment was cut to about 100 ohm (375 uA from the references per flash), and the input devices were kept narrow (W 4 um, L 1 um), because their drain overlap couples the falling drains into the taps. Doubling the segment almost tripled the tap-12 error.

This does not close the problem. A 300-cycle ramp through flash4 at tt, 10 MS/s, with 50 ohm sources and 10 ohm references still shows every threshold pulled toward mid-scale, by 7 mV at the end taps and by 21 mV (within 2 mV) at comparators 3 and 13, of which about 5 mV is the static drop of the references into the ladder. No code had a bubble. That is inside the 37 mV of redundancy but well above the 3 mV that the architecture note (section Budgets) gives to ladder error and kickback together.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
