# Offset from the delayed precharge release

The first cell with a delayed precharge release showed 17.8 mV offset sigma at tap 15, 16.5 mV at tap 1 and 8.9 mV at tap 8 in 30 mismatch samples at tt. The precharge PMOS on the preamplifier nodes were minimum devices (23 mV threshold sigma) switched off by a slow long-channel inverter. With the release delayed, they carry the full pair current when they turn off, so their mismatch becomes a skew between the two sides, and 0.37 of it reached the input at tap 15.

An equalizer between the two nodes, opened just after the precharge devices, removed most of that but let the nodes fall before integration and doubled the share of the latch NMOS mismatch, so it was dropped. The precharge PMOS are now W 3 um, L 0.3 um (7.6 mV sigma), and a strong last inverter gives the release a sharp edge. With the input devices at W 4 um, L 1 um, 30 mismatch samples give 6.3, 7.3 and 4.5 mV sigma at taps 15, 1 and 8 at tt, and 7.6, 9.3 and 4.5 mV at ss, -40 C, 1.7 V.

Widening the input devices to W 5 um for more margin made ss worse (9.2 mV at tap 15, 11.1 mV at tap 1), because the larger pair current gives the release skew and the latch more weight, and it moved the flash thresholds by up to 30 mV. W 4 um was kept. More margin at the outer taps needs a release that does not carry the pair current, or a smaller current at release.

Figures in this note are from ngspice runs of the schematic on 2026-12-19: signoff sim of the project's benches where a bench is named, otherwise development decks that are not kept in the repository.
