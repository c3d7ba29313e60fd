# Stage-1 redundancy overdrawn by the first circuits

With the first circuits, the measured errors at the stage-1 input added up to more than the room
that stage 2 leaves: the StrongARM's worst of 15 offsets at 2.5 sigma (23 mV), flash 1's
thresholds pulled toward mid-scale by up to 15.6 mV at ss (flash bench), about 1 ns of aperture
(19 mV at full-scale slope), A1's offset (10 mV at 3 sigma) and its compression, against 43 to
46 mV of room at stage gains of 7.3 to 7.7 on the extracted core. A residue beyond the room drives
flash 2 to an end code, which no calibration recovers.

Cause: the ladder taps of flash 1 dip when the 15 tails turn on and again while the drains fall
(doc/notes/flash-threshold-errors.md), and the room had been planned for smaller offsets and a
3 mV ladder error.

Fix: flash 1's ladder is pre-distorted by the measured pull, which leaves 5.4 mV at worst over the
locked corners, and the first-pair loads of A1 and A2 are lowered from 13 to 12 and from 51 to 48
units, which adds about 7 mV of room to stage 1 and 5 mV to stage 2 at 1.2 dB of quantization
SNDR. The rebuilt budget (doc/redundancy.md) closes stage 1 with 7.4 mV and stage 2 with 8.6 mV
of margin at the locked corners. It does not close at sf, -40 C, a crossed corner where the
StrongARM's offset sigma reaches 14 mV (doc/corners.md), which stays on the pending list.
