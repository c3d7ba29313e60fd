# A1 output common mode at stage 2's sampling instant

The project row residue_cm_error (A1 output CM against vcm at stage 2's sampling instant, at most
10 mV) failed at ff_85C_1v90 and -40 C in the signoff run of the first committed state: 15.56 mV,
with two of the nine corner and temperature points above the limit. With the StrongARM replaced
by the preamplified comparator in flashes 2 and 3 (flash4p), signoff sim residue at the same
point gives 10.56 mV (schematic, 2026-12-20).

A copy of that run's deck that writes the CM waveform shows the shape. Each amplify phase starts
with a dip of about -9 mV, then the CM rises to +9 to +11 mV within 30 ns and decays back to
zero with a time constant of about 40 ns; in the 400 ns amplify phase of the settling cycle it
was +10.7 mV at 40 ns, +8.8 mV at 50 ns and under 1 mV after 90 ns. The CM loop has its crossover
at 1 to 4 MHz, so it cannot follow a disturbance that repeats every 100 ns, and what it leaves at
the sampling instant is set by the step at the start of the phase, not by the loop gain (its DC
error is under 1 mV).

Not fixed yet. The cause of the step (top-plate charge injection moving A1's input CM, or the
stage-2 array and flash loads switching) has not been separated. The row stays on the pending
list with 10.56 mV.
