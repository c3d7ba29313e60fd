# A1 compression with undegenerated pairs

The first cut of A1 used plain PMOS pairs at L = 0.25 um with a gain split of 2.4 and 3.7. A DC sweep from the top plates showed 3 to 8% compression at +-300 mV differential output and 13 to 29% at +-600 mV, worst at ff, 85 C. Two causes were found. The first pair runs near weak inversion (gm/Id about 15) to keep 10 um2 of gate area for offset, so its tanh-like transfer bends early. The second pair left saturation at ff, 85 C, where the low threshold of the short device let its VSD fall to about 0.12 V at the +-600 mV point.

We now degenerate both pairs with a resistor between split tails, lengthen the pairs (0.5 um and 0.35 um, which also lifts the intrinsic gain well above the 5 to 10 of an L = 0.15 um device), and put more gain in the first pair (3.25 and 2.55). Compression dropped to 0.5 to 0.8% at +-300 mV and 2.7 to 3.3% at +-600 mV at typical and at the hot corners. At ss, -40 C, 1.7 V it is still 1.3% at +-300 mV (target 1%) and 5.4% at +-600 mV. The remaining error comes from the second pair's tails, which keep only 0.17 V of VSD at the +-600 mV point, and from the first pair's higher gm/Id when cold. More degeneration would need more supply than 1.7 V leaves, so the 1.3% stands as the best figure.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
