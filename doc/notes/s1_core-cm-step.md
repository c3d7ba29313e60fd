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

A second copy of the deck that also writes the top-plate, first-pair output, second-pair source and
loop control nodes shows the cause. At the start of each amplify phase, while the top-plate switch
opens and the unit switches move the bottom plates from the input to the references, the top
plates' common mode falls from 0.200 V to 0.02 V for about 2 ns before settling at 0.172 V (the
switch's charge). The first pair follows, and A1's output CM dips by about 100 mV for 1 to 2 ns
and recovers within about 8 ns. The loop's integrator takes this dip every cycle, and since it
drives the mean of the CM error over the cycle to zero, the rest of the cycle sits high: +4 to
+5 mV in the track phase and +8 to +11 mV late in the amplify phase, when stage 2 samples. The
control node moves by only 3 mV over a cycle, so the loop is doing what it was built to do.

Not fixed yet. The ways out are a CM sense that does not see the switch-over (a sampled sense,
or a sense gated off for the first few nanoseconds of the amplify phase), or a smaller top-plate
dip at the switch-over. The signoff run of the same state gives 7.69 to 10.56 mV over the nine corner and temperature
points, above 10 mV at ff and tt at -40 C; the row stays on the pending list.
