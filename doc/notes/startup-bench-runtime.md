# Start-up bench run time

The startup bench ran its 1 ms supply ramp with a 50 ns maximum step, more than 20,000 time points
for a supply that moves 85 uV a step, and that ramp took over 90% of each run. The bench runs at
three corners and two temperatures, and its planted fault reruns it at every corner.

The 1 ms ramp now runs with a 1 us maximum step and leaves finer steps to the truncation-error
control, which shortens them where the cell starts and after the ramp's corner at 1 ms, where the
band is read. The 10 us ramp and what the row measures are unchanged.

We compared the two step limits on the probe current at ss, -40 C (development copy of the
bench's deck, 2026-12-20, extracted stage-1 core): 1,041 time points instead of 20,416, the cell
reaching 10% of its final current at 0.680 ms in both runs, and final currents of 1.91824 uA in
both (6 ppm apart). Every point of signoff sim startup gave the same settled currents and start
times as before.

| Run (2026-12-20, one core) | CPU time |
|---|---|
| previous bench, ss, -40 and 85 C, schematic | 215 s |
| previous bench, ss, -40 and 85 C, extracted stage-1 core | 199 s |
| this bench, ss / tt / ff, -40 and 85 C each, extracted stage-1 core | 37 / 36 / 36 s |

The six runs now take under 2 CPU-minutes together, and the planted fault still fails at every
corner (see the note on the cgm_bias start-up device).
