# A1 error amplifier tail in triode at ss, -40 C

The operating point at ss, -40 C, 1.7 V put the error amplifier's tail node at 66 mV, below the 133 mV saturation voltage of the tail device, which then carried 2.4 uA instead of 3.8 uA. The long input devices (W 1.5 um, L 8 um) needed 0.83 V of VGS at 0.9 V input, and the nbias diode (W 2 um) gave the tail a 0.79 V gate. The loop still held the output CM within 2 mV, but with a starved tail whose current moved with the input level.

We widened the nbias diode to W 6 um, which brings nbias to 0.70 V and the tail's saturation voltage to 76 mV, shortened the inputs to W 3 um, L 6 um, and halved the tail current to 2.8 uA so that the crossover stays near 3 MHz. The tail now keeps 87 mV of margin and both inputs stay saturated at that corner.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
