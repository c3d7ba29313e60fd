# Stage-1 core layout: faults found by the first DRC and LVS runs

The first complete layout of s1_core failed LVS in three places, and earlier partial layouts
failed DRC in three. All were faults of the layout script, and each was fixed there.

## LVS

- Each resistor string's links were drawn as one met2 track a side, spanning the whole string,
  so every top link of a string was shorted to every other. LVS found 14 resistors where the
  schematic has 8 after series merging. Each link is now its own met2 segment between its two
  units. Links of one string never overlap, since consecutive links alternate between the top
  and bottom heads.
- The second pair's inner tracks (outp, s2n, d1n) ended at the inner segments, short of where
  the outputs and the second-pair degeneration are joined, and one second-pair gate was reached
  left of its track. The inner tracks now run to the last segment, and the gate and source
  connections are placed from the tracks' own extents.
- The row of second-pair loads was placed from the lowest second-pair track instead of the
  highest, so its vss track lay on the outp track, and LVS reported outp shorted to vss. The row
  is now placed above all six tracks.

## DRC

- The mcons on a W 3 um strip sat 0.04 um inside the met1 end, where m1.5 needs 0.06 um in the
  direction that is not 0.03 um. Strip met1 now extends 0.06 um past the li.
- The tap rings' implant was drawn 0.375 um wide and did not cover the tap's inner edge (nsdm.2,
  and Magic's N-tap contact width). It now encloses the tap by 0.125 um on both sides.
- The six met3 lines in the first-pair quad were at 0.6 um pitch, which left 0.2 um between a
  via pad and the next line (m3.2). The pitch is 0.8 um.

Found with `signoff run signoff/s1_core.toml --only drc,lvs` on 2026-12-20 between 18:00 and
18:12 while the script was written.
