# Prelatch bench run time

The first prelatch bench took 10 minutes per mismatch sample at tt on one core, and about 23 s per search trial when several samples ran side by side. Each trial set the input with alterparam and reset, and a reset reloads the model files. The trials also ran `tran 20p 20n`, which caps the time step at 20 ps for all 15 comparators of the flash.

The bench now changes the input and strobe sources with alter, so the netlist is parsed once, and runs its transients with a 0.1 ns output step, leaving the step size to the truncation-error control. The search range was narrowed to 30 mV on either side of the tap with 11 steps (0.03 mV resolution). A sample takes under 3 minutes, and the trip points came out unchanged.
