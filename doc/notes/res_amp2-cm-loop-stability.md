# A2 CM loop phase margin

With A2's CM sense resistors scaled by 4 like its loads (848 kOhm per side in w = 0.35 um poly) and the error amplifier and 0.5 pF compensation of A1, the A2 loop had 2 deg of phase margin at tt, 27 C and was unstable at ss, -40 C. We estimate the long sense resistor as a distributed RC of about 13 ns, which puts a pole near the 12 MHz crossover.

We halved the sense resistance to 424 kOhm per side (8% load on R_L2, taken up in A2's first-pair load), moved both loops to the slower long-channel error amplifier, gave A2's a quarter of the nbias current and raised its compensation to 1.2 pF. The cmloop bench then gave 67 deg at ss, -40 C and 74 deg or more at the other corners with estimated loads; with the stage-2 assembly and flash4p as loads, the signoff run of 2026-12-20 gives 66.3 deg at ss (A2) and 73.0 deg at tt.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.

The margins in this note were taken with a voltage source at the cms/cmi break, which drove the error amplifier's gate itself and left out the pole that its capacitance makes on cms. Measured by double injection the loops had about 12 deg less; the note on the CM loops' sense pole has the measurement and the smaller input pairs that mend it.
