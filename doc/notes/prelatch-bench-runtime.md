# Prelatch bench run time

The first prelatch bench took 10 minutes per mismatch sample at tt on one core, and about 23 s per search trial when several samples ran side by side. Each trial set the input with alterparam and reset, and a reset reloads the model files. The trials also ran `tran 20p 20n`, which caps the time step at 20 ps for all 15 comparators of the flash.

The bench now changes the input and strobe sources with alter, so the netlist is parsed once, and runs its transients with a 0.1 ns output step, leaving the step size to the truncation-error control. The search range was narrowed to 30 mV on either side of the tap with 11 steps (0.03 mV resolution). A sample takes under 3 minutes, and the trip points came out unchanged.

The whole flash still made a corner take 30 to 80 CPU-minutes for 30 samples, too long for CI at every corner. The prelatch is now measured alone on the ladder by the comparator bench, with its references switched between the three taps by alter, and the flash bench takes over the systematic pull of the neighbours. Eight steps over +-32 mV (0.25 mV) replace the 11, and each trial is read 6 ns after the strobe instead of 18 ns. A corner of 30 samples takes 1.3 to 1.5 CPU-minutes (signoff sim of bench comparator, schematic, 2026-12-20). On the same 30 draws at ss, a copy of that bench with the old search settings gave per-sample offsets within 0.13 mV of the new ones.
