# Offset from the delayed precharge release

The first cell with a delayed precharge release showed 17.8 mV offset sigma at tap 15, 16.5 mV at tap 1 and 8.9 mV at tap 8 in 30 mismatch samples at tt. The precharge PMOS on the preamplifier nodes were minimum devices (23 mV threshold sigma) switched off by a slow long-channel inverter. With the release delayed, they carry the full pair current when they turn off, so their mismatch becomes a skew between the two sides, and 0.37 of it reached the input at tap 15.

An equalizer between the two nodes, opened just after the precharge devices, removed most of that but let the nodes fall before integration and doubled the share of the latch NMOS mismatch, so it was dropped. The precharge PMOS are now W 3 um, L 0.3 um (7.6 mV sigma), and a strong last inverter gives the release a sharp edge. The gate-shift estimate at tap 15 is then 6.5 mV, with 5.0 mV from the two input devices that stay on.
