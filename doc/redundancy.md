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

The gains below are from runs of 2026-12-20 with the circuits of this page: residue gain from
`signoff sim residue` at each corner and -40, 27 and 85 C (schematic with the extracted stage-1
core), stage-2 gain from `signoff sim offset --samples 0` at each corner's own temperature
(schematic).

| | tt | ss | ff |
|---|---|---|---|
| G1, residue gain (-40 / 27 / 85 C) | 6.89 / 7.00 / 7.00 | 6.88 / 7.06 / 7.09 | 6.82 / 6.89 / 6.89 |
| G2, stage-2 gain | 7.40 | 7.25 | 7.30 |

We take G1 = 7.09 and G2 = 7.5 (the stage-2 gain rises with temperature as G1 does, by about 3%
from -40 to 85 C), which gives room1 = 53.8 mV and room2 = 47.5 mV.

## Stage 1

| Error at the stage-1 input | Measured, worst corner | Budget | Source |
|---|---|---|---|
| worst of 15 StrongARM offsets, 2.5 sigma | 9.27 mV sigma at tap 1, ss | 23.2 mV | `signoff sim strongarm`, 30 samples |
| flash-1 threshold error, systematic | 5.4 mV (tt), 2.8 (ss), 4.0 (ff) | 7 mV | `signoff sim flash` |
| aperture: sampler delay, strobe lag and StrongARM release | 0.28 + 0.24 + 0.5 ns at 18.8 mV/ns | 18.8 mV | rows sampler_delay and strobe_lag_max at ss; release delay of the StrongARM cell at ss |
| A1 offset, mean and 3 sigma | -10.3 to 8.5 mV (ff) | 10.5 mV | `signoff sim offset`, 30 samples |
| A1 compression at the edge of the room | not measured | 5 mV | architecture note, section Budgets |
| sum | | 23.2 + 23.2 = 46.4 mV | |
| room | | 53.8 mV | margin 7.4 mV |

The aperture term is the sum of two measured rows and the release delay, not a measurement of
the flash decision instant. It is the full-scale slope at mid-scale. At the outer thresholds,
where the comparator sigma is largest, the slope of a full-scale sine is less than half of it.

## Stage 2

| Error at the stage-2 input | Measured, worst corner | Budget | Source |
|---|---|---|---|
| worst of 15 preamplified comparator offsets, 2.5 sigma | 8.83 mV sigma at tap 15, ss | 22.1 mV | `signoff sim comparator`, 30 samples |
| flash-2 threshold error, systematic, with A1's output CM | 4.5 mV (ss) | 6 mV | `signoff sim flash` |
| A2 offset, mean and 3 sigma | -10.9 to 9.5 mV, and 13.8 mV in an earlier draw | 14.5 mV | `signoff sim offset`, 30 samples |
| A2 compression | not measured | 5 mV | as for A1 |
| A1 settling at flash 2's strobe | 0.37% of a 0.6 V step (ss, 85 C) | 2.4 mV | row residue_settling |
| sum | | 22.1 + 16.8 = 38.9 mV | |
| room | | 47.5 mV | margin 8.6 mV |

The A2 offset depends on the draw: two sets of 30 samples with different netlists gave 3-sigma
figures of 13.8 and 10.9 mV at ss. The budget takes the larger.

## What changed

The first circuits left about 58 mV of error against 43 mV of room in stage 1. Three changes close
the budget.

- Flash 1's ladder is pre-distorted. The flash bench measured every threshold inside the clocked
  converter: the inner thresholds were pulled toward mid-scale by up to 10.3, 15.6 and 11.4 mV at
  tt, ss and ff, by ladder taps that dip when the 15 tails turn on and again while the drains fall
  (doc/notes/flash-threshold-errors.md). The segment lengths of flash 1's ladder now move each tap
  outward by half of that pull, taken midway between the corners. Two rounds of measurement and
  correction brought the largest error to 5.4 mV (tt), 2.8 mV (ss) and 4.0 mV (ff). A third round
  would gain little, because the pull differs between corners by about 9 mV at the end
  comparators. `python3 -m bauvik.ladder` computes each round's lengths from the
  flash bench's run logs. The segments are 0.5 to 0.915 um long at w 5.73 um, about 100 to 125 ohm.
- A1's first-pair load is 12 units instead of 13, which lowers the stage-1 gain from 7.30 to 7.70
  to 6.82 to 7.09 (extracted core) and adds about 7 mV of room. The row residue_gain keeps at least
  4.9% to its lower limit of 6.5.
- A2's first-pair load is 48 units instead of 51, which lowers the stage-2 gain from about 7.8 to
  7.25 to 7.40 and adds about 5 mV of room to stage 2.

The lower gains cost quantization noise. The converter's output has 16 G1 G2 levels over the full
scale, about 817 at the typical gains instead of 936 before the change and 1024 at gains of 8. An
ideal quantizer of 817 levels gives 60.0 dB for a full-scale sine instead of 61.2 dB, so the
change costs 1.2 dB of SNDR before thermal noise and distortion, well inside the 52 dB row.

We kept the comparator sizes. A larger StrongARM input pair would cut the largest term in stage 1,
but it adds kickback on the ladder that the pre-distortion has just absorbed, and its decision time
at ss (1.42 ns) is already near the 1.5 ns row.

## With mismatch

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
