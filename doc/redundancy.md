# Stage redundancy

Each stage resolves its segment with a 4-bit flash and one bit of overlap, so a residue may leave
its ideal +-37.5 mV by a margin before the next stage runs out of range. Flash 3 reads A2's output
without gross error up to +-637.5 mV, so the stage-2 residue may reach 637.5 mV / G2 and stage 2
takes A1's output up to 562.5 mV + 637.5 mV / G2. The room of each stage, referred to its own
input, is then

    room2 = 637.5 mV / G2 - 37.5 mV
    room1 = (562.5 mV + 637.5 mV / G2) / G1 - 37.5 mV

at the largest gains G1 and G2 of the corner. A residue beyond the room drives the next flash to
its end code, and no calibration recovers it. As in the architecture note (section Budgets), the
comparator term is the worst of 15 at 2.5 sigma and adds linearly, and the other terms add in
quadrature.

## Gains and room

Flash 1 samples with the array (architecture note, third revision), so its budget no longer holds
a ladder's kickback or a decision on the live input: its terms are the comparator's offset, the
split capacitors' static threshold error, the difference between its sampling instant and the
array's, and its own kT/C. Stage 1's gain is back near its nominal 8 with A1's first-pair load at
13 units.

The gains are from runs of 2026-12-21 on the schematic with the extracted stage-1 core: residue
gain from `signoff sim residue` at each corner and -40, 27 and 85 C, stage-2 gain from `signoff
sim offset --samples 0` at each corner's own temperature (schematic), raised by 3% for the rise
of the stage-2 gain from the corner's temperature to the hottest, as the stage-1 gain rises.

| | tt | ss | ff |
|---|---|---|---|
| G1, residue gain (-40 / 27 / 85 C) | 7.44 / 7.57 / 7.57 | 7.44 / 7.65 / 7.70 | 7.36 / 7.44 / 7.41 |
| G2 at the corner's temperature, and with 3% | 7.40, 7.62 | 7.25, 7.47 | 7.30, 7.52 |
| room1 at the largest G1 and G2 | 47.9 mV | 46.7 mV | 49.6 mV |
| room2 at the largest G2 | 46.2 mV | 47.8 mV | 47.3 mV |

## Stage 1

Every term is referred to the converter input, at each locked corner.

| Error at the stage-1 input | tt | ss | ff | Source |
|---|---|---|---|---|
| worst of 15 flash-1 comparators, 2.5 sigma | 15.7 (6.27 sigma) | 12.4 (4.95) | 20.1 (8.03) | flash1_comp bench, 30 samples, offset at the converter input (divided by the measured attenuation a) |
| flash-1 static threshold error, largest of 15 | 1.25 | 1.51 | 1.51 | the model's flash-1 block run (benches/model_thresholds.sp) to 0.25 mV, no mismatch |
| flash-1 aperture against the array, at 18.8 mV/ns | 1.48 | 1.48 | 1.48 | sampler bench, worst of comparators 1, 8 and 15 at three levels over every corner, 0.079 ns at ff in the clean-clone `.ci/run` of 6e07884 |
| flash-1 kT/C, 3 sigma | 1.54 | 1.32 | 1.76 | model parameter noise_flash1 (0.512 mV rms at tt, 27 C), scaled with temperature and a |
| A1 offset, mean and 3 sigma | 10.41 | 10.32 | 10.55 | offset bench, 30 samples, clean-clone `.ci/run` of 6e07884 (the row's 10.5 mV is missed at ff, see the pending list) |
| A1 compression at the edge of the room | 5 | 5 | 5 | the architecture note's budget (section Budgets); compression shrinks A1's output, so it takes no room, and the budget is kept |
| quadrature of the five terms above | 11.8 | 11.7 | 12.0 | |
| sum with the comparator term | 27.5 | 24.1 | 32.1 | |
| room1 | 47.9 | 46.7 | 49.6 | |
| margin | 20.4 | 22.6 | 17.5 | at least 10 mV at every locked corner |

All figures are in mV. The comparator sigmas are from `signoff sim flash1_comp` runs of 2026-12-20
and 2026-12-21 (the ss figure after the last clock change; the clean-clone `.ci/run` of 6e07884
gave 6.08, 4.95 and 8.06 mV), the threshold errors from the block run of 2026-12-20 at each
corner, and the aperture from that CI run (0.064, 0.032 and 0.079 ns at tt, ss and ff). All are
schematic runs with the extracted stage-1 core. The converter bench's block run at tt to 0.1 mV gave 1.16 mV. The aperture term
takes the full-scale slope at mid-scale; at the outer thresholds, where a sine is slower, it is
smaller.

## Stage 2

| Error at the stage-2 input | tt | ss | ff | Source |
|---|---|---|---|---|
| worst of 15 preamplified comparator offsets, 2.5 sigma | 22.1 | 22.1 | 22.1 | comparator bench, 30 samples: 8.83 mV sigma at tap 15 at ss, the worst of the three corners, taken at all three |
| flash-2 threshold error, systematic, with A1's output CM | 2.10 | 5.88 | 4.13 | flash bench on the real stages, clean-clone `.ci/run` of 6e07884 |
| A2 offset, mean and 3 sigma | 11.92 | 11.75 | 12.13 | offset bench, 30 samples |
| A2 compression | 5 | 5 | 5 | the architecture note's budget |
| A1 settling at flash 2's strobe | 0.5 | 2.5 | 0.9 | row residue_settling at the corner's worst temperature (0.087, 0.414 and 0.142%, same CI run), of a 0.6 V step |
| quadrature | 13.1 | 14.3 | 13.8 | |
| sum | 35.2 | 36.4 | 35.9 | |
| room2 | 46.2 | 47.8 | 47.3 | |
| margin | 11.0 | 11.4 | 11.4 | 8.6 mV before (at G2 7.5, the worst corner) |

## What the gain gave

With the first-pair load back at 13 units, G1 at tt, 27 C is 7.57 against 7.00 before, with G2 at
7.40. The converter's output then has 16 G1 G2 = 896 levels over the full scale instead of 829, and
an ideal quantizer gains 20 log10(896 / 829) = 0.68 dB of SNDR from it.

Stage 1's margin grew even so: the StrongARM's 2.5-sigma term of up to 23 mV, the ladder's
5.4 mV of systematic pull and the 18.8 mV aperture of a decision on the live input gave way to the
sampled flash's terms, and the margin went from 7.4 mV at the worst corner to 17.5 mV.

## Crossed corners

The crossed sweep of the sampled flash is in doc/corners.md, with each corner's stage-1 margin
worked from its own figures where the sweep measured them.

## With mismatch (record of the tracking flash)

`make whole-mismatch` was not rerun on the sampled flash for lack of machine time; it stands on
the pending list. The runs below are of the tracking flash and A1's 12-unit load, kept as their
record.


`make whole-mismatch` runs the whole converter with fixed-seed mismatch, two samples at tt and two
at ss (signoff sim takes no fewer than two), each calibrated on its own first record. The runs are
from 2026-12-20 on the schematic with the extracted stage-1 core, and their transients are
noiseless. A1's peak is its largest output where stage 2 samples it, over both records, against
stage 2's range of 562.5 + 637.5 / G2, about 650 mV.

| Run | Peak error (LSB) | Corrected SNDR (dB) | Raw SNDR (dB) | A1 peak (mV) | Flash-2 codes | Supply (mA) |
|---|---|---|---|---|---|---|
| tt, no mismatch (make whole) | 0.96 | 58.24 | 42.32 | -363 | 3 to 12 | 0.486 |
| tt, sample 1 | 1.32 | 57.05 | 40.83 | 365 | 3 to 12 | 0.483 |
| tt, sample 2 | 0.88 | 58.15 | 40.38 | 329 | 3 to 12 | 0.479 |
| ss, no mismatch | 0.96 | 56.95 | 40.94 | -352 | 3 to 12 | 0.408 |
| ss, sample 1 | 1.36 | 55.26 | 39.05 | 351 | 3 to 12 | 0.405 |
| ss, sample 2 | 1.37 | 57.18 | 38.54 | -363 | 3 to 12 | 0.402 |

Every run converts within 1.4 LSB after calibration, and no stage-2 sample came near an end of
flash 2 (codes 3 to 12 of 0 to 15). The largest stage-1 residue seen, A1's 365 mV over a gain of
about 7, is 52 mV, 14 mV beyond the ideal 37.5 mV and well inside the 92 mV at which stage 2 would
run out. A 64-sample record reaches a given residue only where its samples fall, so these runs
show that the converter works with mismatch and not how close its worst sample comes to the room.

At crossed corners the budget is worked in doc/corners.md: it still fits at ff, -40 C, 1.9 V and
at ff with high resistors, and it does not at sf, -40 C, where the StrongARM's offset sigma rises
to 14 mV.
