# Prelatch bench bias

The first prelatch bench fed nbias from an ideal 5.6 uA current mirrored into a copy of the bias
cell's nbias diode. That holds each preamplifier tail near 2 uA at every corner, while in the
converter nbias comes from the constant-gm cell, whose current follows the corner: with cgm_bias
in the bench the tail is 1.1 to 1.4 uA at ss, -40 C, 1.7 V and 2.8 to 3.2 uA at ff, 85 C, 1.9 V
(30 mismatch samples each, signoff sim prelatch, schematic, 2026-12-20).

With the ideal reference, 30 samples gave the largest sigma at ff, 85 C (6.57, 7.15 and 5.80 mV
at taps 15, 1 and 8), and CI ran the offset rows there. With cgm_bias, ss, -40 C is the largest
(7.93, 8.11 and 6.71 mV), and tt and ff are 7.8 to 8.0 mV at the outer taps. The two sets are not
the same mismatch draws, since the netlist gained the bias cell's devices, so the change between
them is partly sampling spread.

The bench now instantiates cgm_bias on its own supply, and the offset rows run at ss, -40 C.
