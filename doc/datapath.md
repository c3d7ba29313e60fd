# Datapath

The datapath (module `bauvik_datapath` in rtl/bauvik_datapath.sv) turns the three thermometer
codes of each sample into one corrected output word. It counts the ones of each code, delays
flashes 1 and 2 until flash 3 has decided the same sample, and computes

    y = LUT[B1] + w2 B2 + B3,   LUT[0] = 0

in flash-3 LSB, the correction that the foreground calibration fits (the architecture note,
section Calibration and datapath). It is synthesisable SystemVerilog with one clock and no
memories, and it is read by Icarus 13 (`-g2012`) and by yosys through `read_slang`.

## Ports

| Port | Direction | Width | Format | Use |
|---|---|---|---|---|
| clk | input | 1 | | 10 MHz, rising at t_n + 75 ns |
| rst_n | input | 1 | active low | asynchronous reset of every register |
| d1, d2, d3 | input | 15 each | thermometer, bit k-1 = comparator k | latched codes of flashes 1, 2 and 3 |
| lut | input | 15 x 18 | signed Q12.6 | LUT[1..15], entry k on lut[k] (bits 18k-1 .. 18k-18 of the flat bus) |
| w2 | input | 18 | signed Q12.6 | stage-2 weight |
| code | output | 13 | unsigned Q11.2 | corrected output, 0 to 2047.75 flash-3 LSB |
| valid | output | 1 | | high while code holds a real sample |

Q12.6 is two's complement with 6 fraction bits, so a pin carries 64 times its value and spans
-2048 to 2047.984375. LUT[0] is fixed at zero inside the block. For stage gains G1 and G2 the
ideal pins are LUT[k] = 64 G1 G2 k and w2 = 64 G2, which is 4096 k and 512 at gains of 8 and 8,
and 4624 k and 544 at 8.5 and 8.5. The pins are static while the converter runs.

Fitted coefficients must be rounded to Q12.6 before they are put on the pins. That rounding
moves the output by at most 1/128 LSB through the table and 15/128 LSB through w2.

## Arithmetic

All three terms are added in Q.6. The product of a Q12.6 pin and a count stays in Q.6, and B3
enters shifted left by 6 bits. The sum needs 23 bits for the widest pin values (every LUT entry
and w2 at 2047.98 with all three counts at 15). It is rounded half up to 2 fraction bits (add 8,
then shift right arithmetically by 4) and saturated to 0 below and to 8191 (2047.75) above.

Counting ones makes a bubble in a thermometer code cost one code and no more.

## Registers and latency

| Register | Bits | Holds after rising edge k |
|---|---|---|
| thermo1, thermo2 | 15 each | d1 and d2 of sample k |
| thermo3 | 15 | d3 of sample k-1 |
| count1, count2 | 4 each | ones counts of flashes 1 and 2, sample k-1 |
| captured, counted | 1 each | pipeline fill after reset |
| code, valid | 13, 1 | corrected sample k-2 |

The correction is one combinational stage between count1, count2, thermo3 and the output
register. Sample n is captured at t_n + 75 ns and its corrected code is registered at
t_n + 275 ns, two clock cycles later, where it stays for one cycle. yosys `synth` (generic
cells, 2026-12-20) maps the block to 69 flip-flops and 1166 gates.

## Clock against the flash windows

The clock rises 75 ns after each sampling instant t_n, that is 23 ns into the next cycle of the
timing table in the architecture note (section Timing at 10 MS/s). At that edge d1 and d2 hold
sample n and d3 still holds sample n-1, and each lies well inside the window in which the
architecture note guarantees it.

| Code at the edge | Valid window | Since the window opened | Until it closes |
|---|---|---|---|
| d1(n) | t_n + 2 to t_n + 100 ns | 73 ns | 25 ns |
| d2(n) | t_n + 52 to t_n + 150 ns | 23 ns | 75 ns |
| d3(n-1) | t_n + 2 to t_n + 100 ns | 73 ns | 25 ns |

Counted from the rising edge before the capturing one, d1 and d3 change 25 to 27 ns after an edge
and d2 75 to 77 ns after it. These are the input delays that the flow times.

## Reset

A low rst_n clears every register at once, without a clock, so code goes to 0 and valid to 0.
Its release must meet the flip-flops' recovery and removal times, so it is timed as a
synchronous input. After the release the first rising edge captures d1 and d2 of a sample, and
valid rises at the third edge together with that sample's code. It then stays high until the
next reset.

The flash-3 code captured at the first edge belongs to no sample and never reaches the output,
so flash 3 may still be unknown at that edge. An unknown code at any later edge propagates to
the output.

## Verification

The testbench (tests/datapath/datapath_tb.sv) runs the real-number model of the converter
(model/bauvik_model.sv) and feeds its d1, d2 and d3 to the datapath. Each flash output is driven
unknown until the model puts out its first code (at 50, 100 and 150 ns), and the power-up reset
is released at 110 ns, 13 ns before the first capturing edge. At every falling clock edge the
bench

- counts the output bits that are X or Z,
- compares valid with the flag that the two-cycle latency predicts,
- compares code with a reference computed in real arithmetic from the model's own counts of the
  same sample and the same pin values, y = LUT[b1]/64 + w2/64 b2 + b3, rounded half up to a
  quarter and saturated,
- and, while rst_n is low, checks that code is 0 and valid is 0.

A wrong valid flag, a wrong code and a non-zero output in reset each count as a mismatch. Every
sample is compared, and the run does not stop at the first mismatch.

`python3 -m bauvik.datapath [FOLDER]` compiles the RTL, the model and the testbench with
`iverilog -g2012`, runs one `vvp` per case in FOLDER (default $SIGNOFF_DIR) and prints the totals
`compared`, `mismatches` and `unknown_outputs`. It exits non-zero when a compile or run fails, a
count is missing or garbled, a case compares fewer samples than it should, or a case never
reaches the condition it is there for (clipped codes, saturation or bubbles).

| Case | Parameters | Amplitude | Coefficients | Samples | Covers |
|---|---|---|---|---|---|
| ideal | gains 8 and 8 | 0.5348 V (-1 dBFS) | ideal for 8 and 8 | 4096 | normal operation |
| full_scale | gains 8.5 and 8.5 | 0.6 V | ideal for 8.5 and 8.5 | 4096 | widest unclipped output |
| over_range | gains 8.5 and 8.5 | 0.66 V | ideal for 8.5 and 8.5 | 4096 | all three flashes at an end code |
| fitted | gains 8 and 8 | 0.576 V | fitted to the calibration test record, irregular | 4096 | coefficients off the ideal grid |
| bubbles | gains 8 and 8, one threshold pair swapped in each flash | 0.5348 V | ideal for 8 and 8 | 4096 | bubbles in all three codes |
| saturation | gains 8.5 and 8.5 | 0.66 V | LUT[k] = 150 k - 350, w2 = 12 | 1024 | saturation at both ends |
| pins_negative | gains 8 and 8 | 0.6 V | LUT alternating -2048 and 2047.98, w2 = -2048 | 512 | most negative sums |
| pins_positive | gains 8.5 and 8.5 | 0.66 V | every LUT entry and w2 at 2047.98 | 512 | largest sum, 23 bits |
| reset | gains 8 and 8 | 0.5348 V | ideal for 8 and 8 | 512 | reset from 20037 to 20347 ns, mid-run |

The parameter files are tests/cases/model_ideal.params, tests/cases/model_gain85.params and
tests/datapath/model_bubbles.params. The mid-run reset loses the six samples whose capture or
output falls inside it, and the command checks that exactly those are missing.

## Results

From `signoff sim dev/datapath.toml datapath --corner tt_27C_1v80` on 2026-12-20, which runs
`python3 -m bauvik.datapath` (Icarus 13, no circuit and no process corner). Outputs are in
flash-3 LSB.

| Case | Compared | Mismatches | Unknown bits | Output | Clipped | Saturated low / high |
|---|---|---|---|---|---|---|
| ideal | 4096 | 0 | 0 | 91 to 1004 | 0 | 0 / 0 |
| full_scale | 4096 | 0 | 0 | 35.5 to 1190.75 | 0 | 0 / 0 |
| over_range | 4096 | 0 | 0 | 0 to 1226.25 | 706 | 0 / 0 |
| fitted | 4096 | 0 | 0 | 58 to 1031 | 0 | 0 / 0 |
| bubbles (731 samples with a bubble) | 4096 | 0 | 0 | 91 to 1004 | 0 | 0 / 0 |
| saturation | 1024 | 0 | 0 | 0 to 2047.75 | 178 | 56 / 143 |
| pins_negative | 512 | 0 | 0 | 0 to 0 | 0 | 512 / 0 |
| pins_positive | 512 | 0 | 0 | 0 to 2047.75 | 90 | 0 / 459 |
| reset | 506 | 0 | 0 | 91 to 1004 | 0 | 0 / 0 |
| total | 23034 | 0 | 0 | | | |

At gains of 8.5 and 8.5 the output reaches 1190.75 LSB at full scale and 1226.25 LSB over
range, well inside the 13-bit word, so the ideal coefficients never saturate. The saturation
and pin cases drive the limits on purpose.

With tests/faults/datapath_w2_shift.patch applied to a copy of the working tree (w2's product
shifted right by 6 bits), the same command printed `mismatches = 21643` over the same 23034
samples, with every case failing.
