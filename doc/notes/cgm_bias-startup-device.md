# cgm_bias start-up device in an invalid model bin

The start-up pull-up MS3 was one pfet_01v8 of W 0.42 um, L 20 um. At ss that size falls in a
model bin whose Pclm is negative, and the kit's parameter check stops the run ("Fatal: Pclm =
-0.00102272 is not positive"). signoff's .spiceinit sets ng_nomodcheck, which hid it. tt and ff
pass the check. W 1 um, L 20 um fails the same way at ss.

A development deck with the kit's corner files and no ng_nomodcheck checked candidate sizes at ss,
tt and ff: W 0.42 um at L 2, 4, 5, 8 and 10 um, and W 0.5 um at L 5 and 20 um, all pass.

## Fix

MS3 is now a stack of four W 0.42 um, L 5 um devices with their gates on nbias, L 5 um being well
inside its bin. Once the cell runs the stack carries 38 nA at tt, 27 C and at most 122 nA (ff,
85 C), against 42 and 126 nA before (operating points of cgm_bias alone at the three corners and
-40, 27 and 85 C).

Checks, all on 2026-12-20:

- The residue deck (every cell of the converter, stage-1 core schematic) and the startup deck
  (stage-1 core extracted) of signoff sim, rerun by hand at ss, -40 C, tt, 27 C and ff, 85 C from
  a .spiceinit without ng_nomodcheck: operating point found, no fatal check. The only messages
  are warnings of a negative Eta0 in other bins.
- signoff sim startup at every corner, -40 and 85 C: start_us = 0 at all six points.
- The planted fault tests/faults/startup_gate_on_nbias.patch was regenerated against the new cell.
  patch -p1 --dry-run applies it to a copy, and signoff sim startup on the patched copy gave
  start_us = 1000 (no start) at ss, tt and ff at -40 C and at ss and tt at 85 C, and 15.7 us at ff,
  85 C, so bias_startup fails at every corner.
