# Misses at the crossed corners

`make crossed` (2026-12-20, schematic with the extracted stage-1 core) found five faults outside
the locked corners. The table and the budget at each corner are in doc/corners.md.

- Flash 1's threshold pull reaches 25 mV at ff, -40 C, 1.9 V and 13.75 mV at sf, -40 C and at ff
  with high resistors. Cause: the ladder's pre-distortion was centred on the three locked
  corners, and the kickback grows with faster devices, a higher supply and a higher ladder
  resistance. Not fixed: a stiffer ladder costs reference current, and a pre-distortion for the
  crossed corners would overshoot at the locked ones.
- The StrongARM's offset sigma at the outer taps is 14.0 and 11.9 mV at sf, -40 C. Cause: with
  slow NMOS input pairs, one of them off at an outer tap, and fast PMOS latch and precharge
  devices, the latch's share of the offset grows. Not fixed: a larger input pair adds kickback,
  and the decision at ss is already 1.42 ns against 1.5. With it the stage-1 budget exceeds its
  room at that corner.
- Flash 2's end thresholds move outward by 9.4 mV at sf, -40 C, where A1's output common mode in
  the flash bench is -8.1 mV. Not fixed.
- A2's output common mode is 5.08 mV at sf, -40 C. Cause: the bias coupling of the note on A2's
  common mode; a separate nbias branch for the flashes would fix it. Not fixed.
- The residue gain is 6.476 at ss, -40 C with low resistors and capacitors. Cause: low resistors
  raise the constant-gm current and take A1's headroom (3.4%), low capacitors lower alpha (2.3%),
  and the 12-unit first-pair load leaves 4.9% to the limit. Not fixed: a 12.5-unit load would
  give back half of stage 1's redundancy margin.

All five stand on the pending list.
