# Bauvik datasheet

Bauvik is a 10-bit, 10 MS/s pipelined ADC for the baseband of a low-power receiver on SKY130
(sky130A, 1.8 V devices). Two charge-domain stages of 3 bits with one bit of overlap each and a
final 4-bit flash resolve the sample. Each stage samples on the bottom plates of 16 MIM units
per side, and the units form the sub-DAC, so the residue is formed as charge before the open-loop
residue amplifier. The amplifiers' gain and the sub-DACs' errors are removed after a foreground
calibration by a fixed-point datapath with its coefficients on pins.

## Block diagram

```
inp/inn --+--> S1 array (2 x 16 x 62.5 fF) --> A1 (x7.6) --+--> S2 array (2 x 16 x 15.6 fF) --> A2 (x7.4) --> flash 3 --> d3
          +--> flash 1 --> d1 --> S1 unit switches         +--> flash 2 --> d2 --> S2 unit switches
               (samples on the array's gates)
cgm_bias --> A1, A2, flashes 2 and 3                        clock_buf <-- p1 p1e p2 p2e

d1, d2, d3 --> bauvik_datapath (alignment, ones count, LUT[B1] + w2 B2 + B3, 13-bit saturation) --> code
                 ^ lut[1..15], w2 (from python3 -m bauvik.calibrate)
```

## Ports and pins

| Pin | Block | Direction | Level or format | Use |
|---|---|---|---|---|
| vdda, vddd | bauvik_adc | supply | 1.7 to 1.9 V | amplifiers and bias; comparators, switches and clock buffers |
| vss | bauvik_adc | ground | 0 V | substrate and return |
| inp, inn | bauvik_adc | input | 0.9 V CM, 1.2 Vpp differential full scale | analog input |
| vrefp, vrefn | bauvik_adc | reference | 1.2 V, 0.6 V | sub-DACs, flash 1's split capacitors, and the ladders of flashes 2 and 3 |
| vcm, vcmt | bauvik_adc | reference | 0.9 V, 0.2 V | amplifiers' output CM target, top-plate sampling level |
| p1, p1e, p2, p2e | bauvik_adc | input | 0 / vddd, non-overlapping | stage 1 samples as p1e falls |
| d1[14:0], d2[14:0], d3[14:0] | bauvik_adc to datapath | output | 0 / vddd thermometer | latched flash codes |
| clk | bauvik_datapath | input | 10 MHz, rising 75 ns after each sampling instant | capture and pipeline |
| rst_n | bauvik_datapath | input | active low, asynchronous | clears every register |
| lut[15:1][17:0] | bauvik_datapath | input | signed Q12.6 each | stage-1 table LUT[1..15], LUT[0] = 0 inside |
| w2[17:0] | bauvik_datapath | input | signed Q12.6 | stage-2 weight |
| code[12:0] | bauvik_datapath | output | unsigned Q11.2, 0 to 2047.75 | corrected sample, in flash-3 LSB |
| valid | bauvik_datapath | output | | high while code holds a real sample |

doc/datapath.md has the registers, the latency (two clock cycles) and the timing of the clock
against the flash windows.

## Timing at 10 MS/s

| Event | Time in each 100 ns cycle | Source |
|---|---|---|
| p1e falls: stage 1's top plates and flash 1's open, the sampling instant | 48.0 ns | benches/clocks.spice |
| p1 falls: the bottom plates leave the input; flash 1's split capacitors move to the references | 48.5 ns | benches/clocks.spice |
| stb1: flash 1 strobes | 0.89 ns after ph1 falls at ss, -40 C | clock bench |
| p2 and p2e rise: the stage-1 DAC step, A1 amplifies; stage 2 tracks | 51.5 ns | benches/clocks.spice |
| p2e falls: stage 2 samples A1's output | 98.0 ns | benches/clocks.spice |
| p2 falls; p1 and p1e rise 0.5 ns into the next cycle | 98.5 ns | benches/clocks.spice |

Flash 1 decides at least 1.20 ns before the DAC step at every locked and crossed corner (row
flash1_decision, flash1_comp bench); doc/flash.md has the flash's own sequence.

## Operating conditions

| Parameter | Value |
|---|---|
| supply vdda, vddd | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| sample rate | 10 MS/s, phases from the system |
| input | 1.2 Vpp differential full scale at 0.9 V CM, behind 50 ohm per side |
| references | vrefp 1.2 V, vrefn 0.6 V, vcm 0.9 V, vcmt 0.2 V, each behind 10 ohm with 100 nF |
| process corners signed off | tt at 27 C and 1.8 V; ss at -40 C and 1.7 V with high resistors and capacitors; ff at 85 C and 1.9 V with low ones |

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 6e07884 (2026-12-22),
that is `signoff run` of signoff/bauvik.toml and signoff/s1_core.toml. "Model" means the
real-number model in Icarus with its parameters from that corner's block runs; "transistors"
means ngspice on the schematic with the stage-1 core as its extracted layout (capacitance only).
Noise is in the model (kT/C draws) and in the noise row (an estimate from kT/C and .noise); every
transistor transient is noiseless.

| Figure | Limit | tt, 27 C, 1.8 V | ss, -40 C, 1.7 V | ff, 85 C, 1.9 V | Source |
|---|---|---|---|---|---|
| corrected SNDR near Nyquist, worst of 5 mismatch samples | at least 52 dB (stretch 56) | 58.43 dB | 57.65 dB | 58.27 dB | model |
| corrected SFDR near Nyquist, worst of 5 mismatch samples | stretch at least 62 dB | 80.6 dB | 78.4 dB | 77.5 dB | model |
| peak error of the 64-sample record, model coefficients | at most 3 LSB | 0.86 LSB | 0.79 LSB | 0.85 LSB | transistors |
| corrected / raw SNDR of that record | | 59.7 / 48.4 dB | 58.0 / 45.6 dB | 58.9 / 46.1 dB | transistors |
| model against transistors, uncorrected codes | at most 1.5 LSB rms | 0.38 LSB | 0.47 LSB | 0.43 LSB | both |
| peak error at typical, calibrated on its own first record | at most 3 LSB | 0.96 LSB | | | transistors |
| stage-1 residue gain, sampler input to A1 | 6.5 to 8.5 | 7.44 to 7.57 | 7.44 to 7.70 | 7.36 to 7.43 | transistors, -40 to 85 C |
| residue settling 40 ns after the DAC step | at most 1% | 0.09% | 0.41% | 0.14% | transistors, worst of -40 to 85 C |
| input-referred noise at 85 C | at most 250 uV | 171.6 uV | 164.3 uV | 181.8 uV | estimate |
| CM loop phase margin, worse of A1 and A2 | at least 60 deg | 72.3 deg | 66.1 deg | 83.3 deg | transistors, double injection |
| comparator offset sigma, preamplified comparator at tap 15 | at most 10 mV | 8.45 mV | 8.83 mV | 8.27 mV | transistors, 30 samples |
| flash-1 comparator offset sigma at the converter input | at most 8.5 mV (project) | 6.08 mV | 4.95 mV | 8.06 mV | transistors, 30 samples |
| flash-1 decision before the DAC step, 1 mV overdrive | at least 1 ns (project) | | 1.23 ns (worst, at the row's corner) | | transistors |
| flash-1 sampling instant against the array's | at most 0.1 ns (project) | | | 0.079 ns (worst of the three) | transistors |
| flash-1 static threshold error | at most 3 mV (project) | 1.16 mV | 1.41 mV | 1.29 mV | transistors, block run to 0.1 mV |
| A1 compression at 300 mV output | at most 1% (project) | 0.98% | 1.59% (unmet) | 0.96% | model fit to transistors |
| bias start-up after a 10 us or 1 ms supply ramp | at most 10 us | 0 us | 0 us | 0 us | transistors |

Blank cells are corners whose figure the run's table does not give apart (it gives a row's worst and best). The
whole converter at ss and ff and at sf, -40 C, 1.7 V, calibrated on its own first record, is in
doc/corners.md (0.83 to 1.09 LSB, 58.2 to 59.0 dB corrected). The sampling instant of stage 1 lies
0.14 to 0.15 ns ahead of the p1e edge's midpoint (the model's sampler_delay_ns at each corner),
and flash 1 samples within 0.08 ns of the array. The two rows that are not met stand on the pending list
with their reasons: A1's compression at ss, and A1's offset at ff (10.55 mV at mean and 3 sigma of
30 samples against 10.5 mV, doc/notes/cm-loop-sense-pole.md). The stage-1 core alone (its own configuration) passes DRC,
LVS and its residue-gain row, and measures 189.2 x 87.7 um.

The datapath passes its Icarus testbench code for code against the model (0 mismatches, 0 unknown
output bits after reset) and the OpenROAD flow on sky130hd with a 100 ns clock: setup slack 22.08
ns, hold slack 0.159 ns, both worst of the slow and fast corners with a 5% derate, and no routing,
antenna or unrouted-net violation.

![SNDR against corner](plots/sndr_corners.png)

![Spectrum of the model's test record before and after correction](plots/model_spectrum.png)

![Stage-1 residue transfer](plots/s1_residue.png)

![Whole converter at tt: test record before and after calibration](plots/whole_spectrum.png)

## Supply, references and figures of merit

| Figure | Value | Source |
|---|---|---|
| supply current at typical, references excluded | 0.506 mA (limit 1 mA) | transistors, whole bench at tt |
| power from vdda and vddd at 1.8 V | 0.912 mW | |
| reference current, from vrefp into the ladders of flashes 2 and 3 and the sub-DACs | 0.196 mA | transistors, whole bench at tt |
| power dissipated between vrefp and vrefn | 0.118 mW | |
| Walden figure of merit, P / (2^ENOB fs), at the worst model SNDR (ENOB 9.28) | 146 fJ/step (165 fJ/step with the reference power) | |
| Schreier figure of merit, SNDR + 10 log10(fs / 2 / P) | 155.0 dB (154.5 dB with the reference power) | |

The references come from the system, so their buffers are not in these figures. Flash 1 draws no
ladder current: its comparators take reference charge only to move their split capacitors each
cycle.

## Calibration

The converter is calibrated in the foreground, at the temperature and supply at which it runs, on
one coherent sine. The stage gains move with both, so coefficients fitted at 85 C and 1.9 V and
applied at -40 C and 1.7 V fail the 52 dB SNDR row (a development run of the whole converter on
transistors at tt, extracted stage-1 core, 64-sample records through the RTL datapath, on the
circuits before the CM loops' smaller input pairs, not kept in the repository). The calibration is
therefore repeated after a change of temperature or supply. It runs as follows:

1. Apply a coherent sine at -0.35 dBFS (576 mV peak differential), for example 7 cycles in 64
   samples, so that every stage-1 code appears even with 10 mV of offset on the outer
   comparators.
2. Write the ones counts of each sample as a record file (`# samples N cycles M`, then one line
   `B1 B2 B3` per sample; bauvik/records.py has the format).
3. Run

       python3 -m bauvik.calibrate CAL_RECORD TEST_RECORD --cal-amplitude 0.5766 --test-amplitude 0.5348

   which fits LUT[1..15] and w2 with the sine by linear least squares and prints the test
   record's error and SNDR. `bauvik.calibration.fit` returns the coefficients themselves. A
   record of 16384 samples or more takes the fit on code transitions, whose common scale is
   unbiased; a shorter one takes the per-sample fit, whose table and w2 share a scale error of
   0.1 to 2% (README, section Calibration).
4. Round each coefficient to Q12.6 (64 times its value, to the nearest integer) and put it on the
   datapath's pins.

The fit refuses a record that is not coherent, is cut short, holds a non-integer code or lacks
a stage-1 code.

## Layout

![Stage-1 core, extracted for every converter bench](plots/s1_core_layout.png)

The stage-1 core (the 32 sampling units with their dummy ring and A1 with its common-mode loop)
is drawn by layout/s1_core.py; doc/layout.md has its floorplan and checks.
