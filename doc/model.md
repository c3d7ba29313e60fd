# Real-number model

The model (model/bauvik_model.sv) repeats the converter's chain sample by sample in Icarus. It
takes its parameters from block runs of the circuits at the same corner and mismatch sample, which
`python3 -m bauvik.model` simulates through signoff's header and netlist (the stage-1 core as
extracted, capacitance only) and writes into a parameter file. The model then converts a
calibration record and a near-Nyquist test record, and the Python fit of bauvik/calibration.py
corrects the second with coefficients fitted on the first.

## Equations

Sample n is taken at t_n = 48 ns + n x 100 ns on a coherent sine x(t) (differential, volts at the
source, before the 50 ohm input resistors).

| Step | Equation |
|---|---|
| flash 1 | B1 = number of k with x(t_n + t_s) + nf > T1_k, nf drawn from N(0, 2kT / (a Cf)) |
| stage-1 sampling | v1 = x(t_n + t_s) + n1, n1 drawn from N(0, 2kT / (alpha C1)) |
| stage-1 sub-DAC | D1(B1) = D1_0 + sum of u1_k over the fired units less the rest (k = 1..15) |
| A1 at stage 2's sampling instant | y1 = g1 r1 + c1 r1^3, r1 = v1 - D1(B1), held flat beyond the cubic's turning point |
| flash 2 | B2 = number of k with y1 > T2_k |
| stage-2 sampling | v2 = y1 + n2, n2 drawn from N(0, 2kT / (alpha C2)) |
| stage-2 sub-DAC | D2(B2) as stage 1, with the units u2_k |
| A2 at flash 3's strobe | y2 = g2 r2 + c2 r2^3 + o2, r2 = v2 - D2(B2) |
| flash 3 | B3 = number of k with y2 > T3_k |

The codes leave the model with the converter's timing (d1 at t_n + 2 ns, d2 at t_n + 52 ns and
d3 at t_n + 102 ns), so that the datapath's testbench can run on them. A bubble in a flash costs
one code, as in the datapath, because each flash is counted, not encoded.

## Parameters and the block runs that give them

Flash 1 samples with the array on the same top-plate edge and decides on its own split
capacitors, so the model takes the array's sample for it, adds its own kT/C, and compares the sum
with static thresholds. It needs no decision instant. Two clocked block runs give the parameters.

- The threshold run (benches/model_thresholds.sp, bauvik/thresholds.py) puts each comparator in
  a channel of its own, with its own input sources and, for flash 1, its own pair of bootstraps,
  on the converter's clocks. All channels are searched side by side, one trial a cycle, from
  0.13 mV above the ideal tap, by a stride that doubles to the other decision and then by
  bisection, within +-60 mV of the tap. Flash 2's and 3's comparators sit on one ladder each
  and see their inputs through A1's and A2's output impedance and load (9 kOhm and 0.6 pF, 36 kOhm
  and 0.15 pF). The run also reads flash 1's comparator 8 just before its strobe, which gives its
  attenuation a.
- The chain run (benches/model_chain.spice) is the whole converter at 25 set input levels, one a
  cycle: two to warm up, the centre of every stage-1 code, four levels beyond full scale, a
  rising and a falling ramp through zero at 18.8 mV/ns and a last cycle for A2's output. The
  centres lie 37.5 mV from both of their thresholds, so a mismatch sample keeps every code.

| Parameter | Where it comes from |
|---|---|
| T1_1..T1_15 | the threshold run, closed to 1 mV in the model bench and to 0.1 mV in the converter bench, which compares codes sample by sample |
| a, Cf | a from the threshold run's probe; Cf is 16 flash-1 MIM units of the netlist's size on a 1 V/ns ramp |
| g1, c1, D1 (16 levels, so u1_k and D1_0) | A1's output as stage 2 samples it (98 ns) in the chain run's static cycles, against the input level and flash 1's code, fitted together by Gauss-Newton; the cycles beyond full scale carry residues up to about 80 mV |
| t_s | the two ramps of the chain run, each against the static DAC level of its code |
| alpha | the stage-1 top-plate difference against the residue, a straight-line fit over the static cycles |
| g2, c2, o2 | A2's output as flash 3 strobes (48 ns of the next cycle) against A1's output and flash 2's code, every cycle after the warm-up, with D2 from the netlist |
| u2_k | the netlist's stage-2 MIM units, each its share of the reference span measured in the run |
| T2_k, T3_k | in the converter bench, the threshold run; in the model bench, the ideal taps at the run's span. Taps 1 and 15 move toward mid-scale by twice A1's (A2's) mean output common-mode error at the next strobe in both |
| C1, C2 | one MIM unit of each array, with the netlist's size, on a 1 V/ns ramp in a short run of its own, times 16 |

A1's input offset and the sub-DAC's own offset are one parameter, D1_0, because the chain run
sees only their sum. The parameter o1 stays at zero.

A separate command bench, dac (python3 -m bauvik.dac), runs the whole converter at the centre
of every stage-1 code (benches/dac_chain.spice) and fits the same stage-1 equations. It holds
the row stage1_unit_error and is the short bench that the planted unit fault aims at.

## Mismatch

A mismatch sample changes every block run, since signoff's header for that sample carries the
kit's mismatch models. Flash 1's offsets are simulated: the threshold run searches them on the
sample's own devices (its channels, not the comparators inside the chain run, which draw their own
offsets and only decide the chain's codes). For CPU time the model bench searches flash 1 alone.
The offsets of flashes 2 and 3 are then drawn with the sample's fixed seed (NumPy's default
generator seeded with 1000 + sample) from the per-tap sigma that the comparator bench measured on
the preamplified comparator, 30 samples at each corner (rows comparator_offset_tap1,
comparator_offset_tap8 and comparator_offset of the .ci/run of commit 92e442e, 2026-12-20, on the
schematic), interpolated linearly between taps 1, 8 and 15. The comparator bench runs again in
every CI run, and the constants in bauvik/model.py must follow it when the preamplified comparator
changes. A nominal run draws nothing.

## What the model leaves out

- In the model bench, the systematic threshold errors of flashes 2 and 3 beyond the common-mode
  shift, which the converter bench takes from its threshold run. Inside the redundancy such an
  error changes B2 against B3 but not the corrected code.
- The effect of A1's own settling and kickback on flash 2's thresholds beyond the common-mode
  shift. The flash bench measures flash 2 behind A1 and holds the row flash2_threshold_error.
- The mismatch of the stage-2 units, which the netlist cannot show. A stage-2 unit error reaches
  the input divided by A1's gain.
- Comparator noise and the amplifiers' own noise. The kT/C draws are the model's only noise, as
  the architecture note asks; the noise bench's estimate of the amplifier's share is in the
  results of the README.
- The cubic term of A2 comes from residues within about +-40 mV and is a weak estimate.

## Records and results

The model bench (`python3 -m bauvik.model`, bench model) converts a calibration record of 16384
samples holding 893 cycles at -0.35 dBFS, fits the correction to it on code transitions
(bauvik.calibration, README section Calibration; the bench prints fit_on_transitions = 1), and
converts a test record of 4096 samples holding 2039 cycles (4.98 MHz) at -1 dBFS, each with its
own noise seed. It prints the corrected and raw SNDR and SFDR of the test record and the fitted
parameters. The converter bench (`python3 -m bauvik.converter`) calibrates the model in the same
way and corrects the transistors' 64-sample record (31 cycles, -1 dBFS) with those coefficients.
It also runs that record through the model with the noise off and compares the uncorrected codes
sample by sample. The whole bench has no model: it fits its own 64-sample transistor record on
every sample (the per-sample fit), whose common scale is 0.1 to 2% off, a gain that leaves the
peak error and the corrected SNDR alone.

Figures from the `.ci/run` of commit 6e07884 (2026-12-22, clean clone), model with parameters
from block runs on the schematic with the extracted stage-1 core:

| Figure | tt | ss | ff |
|---|---|---|---|
| corrected SNDR, 5 mismatch samples (dB) | 58.43 to 60.38 | 57.65 to 60.46 | 58.27 to 59.76 |
| corrected SFDR, 5 mismatch samples (dB) | 80.6 to 83.7 | 78.4 to 81.0 | 77.5 to 82.8 |
| A1 gain, A2 gain, nominal (converter bench) | 7.63, 7.39 | 7.51, 7.22 | 7.50, 7.28 |
| sampler delay (ns) | -0.146 | -0.135 | -0.141 |
| flash-1 attenuation a, nominal | 0.749 | 0.793 | 0.683 |
| model against transistors, uncorrected (LSB rms) | 0.38 | 0.47 | 0.43 |

Flash 1 decides on its own sample, so the model has no decision instant for it. The figures of
the tracking flash (`.ci/run` of commit 0d194bc, 2026-12-20) were 56.40 to 59.02 dB corrected
SNDR and 0.33 to 1.81 LSB of agreement.

A mismatch sample lowers A1's gain by about 3% against the nominal run. The kit's mismatch
switch seems to move the devices' mean as well as their spread: a lone nfet_01v8 (W 1, L 0.15 um,
0.9 V on gate and drain, tt) drew 44.0 and 44.1 uA with the headers of samples 1 and 2 and
32.9 uA with the nominal header (hand runs of ngspice, 2026-12-20). The comparator and offset
benches, which take a sigma about the mean, are not moved by it.
