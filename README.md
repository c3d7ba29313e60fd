# Bauvik

Bauvik is a 10-bit, 10 MS/s pipelined ADC IP for the baseband of a low-power receiver on SKY130
(sky130A, 1.8 V devices). It resolves 3+3+4 bits in two charge-domain stages and a final 4-bit
flash. Each stage samples on the bottom plates of 16 MIM units per side, the units form the
sub-DAC, and an open-loop residue amplifier of two degenerated PMOS pairs gives a gain near 8.
Flash 1 uses 4-input StrongARM comparators; flashes 2 and 3, which sample the amplifier outputs,
use a static preamplifier ahead of the latch so that the strobe does not kick the amplifiers.
Gain and sub-DAC errors are removed digitally after a foreground calibration in Python.

```
inp/inn --+--> S1 array (2 x 16 x 62.5 fF) --> A1 (x8) --+--> S2 array (2 x 16 x 15.6 fF) --> A2 (x8) --> flash 3 --> d3
          +--> flash 1 --> d1 --> S1 unit switches       +--> flash 2 --> d2 --> S2 unit switches
               (StrongARM)                                    (preamplifier + latch, as flash 3)
cgm_bias --> A1, A2 (A2 at a quarter of A1's current)        clock_buf <-- p1 p1e p2 p2e
```

The circuits are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, one block a file, simulated with ngspice and the kit's models.

## Results

Every figure below is from one `signoff run signoff/bauvik.toml` on a clean clone of the commit
that added the preamplified flashes (2026-12-20, `.ci/run`), on the schematic with estimated wire
capacitance: no layout is drawn yet. The real-number model, the converter bench with the
extracted core and the datapath are not built; their rows are on the pending list.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| converter_typical: peak error after calibration | at most 3 LSB | 0.80 LSB | tt | bench whole | met, schematic |
| supply_current | at most 1 mA | 0.480 mA | tt | bench whole | met, schematic |
| residue_gain | 6.5 to 8.5 | 7.43 to 7.93 | ff, -40 C / ss, 85 C | bench residue | met, schematic |
| residue_settling | at most 1% | 0.76% | ss, -40 C | bench residue | met, schematic |
| input_noise (estimate) | at most 250 uV | 183.8 uV | ff, 85 C | bench noise | met, schematic |
| cm_loop_stability | at least 60 deg | 66.3 deg | ss | bench cmloop | met, schematic |
| comparator_offset (StrongARM, tap 15) | at most 10 mV sigma | 7.57 mV | ss, 30 samples | bench comparator | met, schematic |
| bias_startup | at most 10 us | 0 us | every corner, -40 and 85 C | bench startup | met, schematic |
| residue_cm_error (project) | at most 10 mV | 10.56 mV (10.23 at tt, -40 C) | ff, -40 C | bench residue | missed, pending |
| comparator_offset_tap1 / _tap8 (project) | at most 10 mV sigma | 9.31 / 4.60 mV | ss / ff, 30 samples | bench comparator | met, schematic |
| comparator_decision (project) | at most 1.5 ns | 1.42 ns | ss | bench comparator | met, schematic |
| prelatch_offset_tap15 / _tap1 / _tap8 (project) | at most 10 mV sigma | 6.57 / 7.15 / 5.80 mV | ff, 30 samples | bench prelatch | met, schematic |
| prelatch_decision (project) | at most 1.5 ns | 0.58 ns | ss | bench prelatch | met, schematic |
| sampler_delay (project) | at most 0.3 ns | 0.24 ns | ss, 85 C | bench sampler | met, schematic |
| strobe_lag_min / _max (project) | 0.1 to 0.3 ns | 0.159 / 0.238 ns | ff / ss | bench clock | met, schematic |

The same whole-converter run gave a corrected SNDR of 59.7 dB and a raw SNDR of 55.1 dB on the
64-sample test record (-1 dBFS, 31 cycles), with the calibration fitted on the first record.
That `.ci/run` took 38 min 49 s on 8 cores: 1960 s for the rows, which the whole bench (about
33 minutes on one core) sets, and 340 s for the planted fault, whose start-up bench now carries
the 30 preamplifier tails of flashes 2 and 3. That is above the 30 minutes that CI aims at.

## Running

The main job, the whole converter at typical, prints the corrected SNDR and the peak error
(about 35 minutes on one core):

    make whole

The tests: pytest on the Python package, then `signoff run` on every configuration in
signoff/, then the list of open items in signoff/pending:

    make test

`.ci/run` sets up a Python environment in build/ and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench |
| sky130A under $PDK_ROOT | device models (libs.tech/combined) |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to the specification's limits |
| Python 3 with NumPy | calibration, measurements and bench post-processing (package bauvik) |
| pytest | tests of the package |

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which holds what is not met or not built
yet.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: cgm_bias, s1_core, s2_array, res_amp2, bootstrap, unit_switch, strongarm, flash4, prelatch, flash4p, clock_buf |
| assembly/ | stage1, stage2 and bauvik_adc, connections only |
| benches/ | ngspice decks and their shared parts |
| bauvik/ | calibration, sine fit, SNDR and SFDR, record files, bench post-processing |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | amplifier and comparator design notes, the design review table, notes on design failures (doc/notes) |

## Calibration

The package `bauvik` fits the correction y = LUT[B1] + w2 B2 + B3 (flash-3 LSB, LUT[0] = 0) to one
coherent calibration record by linear least squares, together with the offset and the two
quadrature terms of the sine, following the lookup-table model in "High Speed Data Converter
Circuits in Si-Ge", sections 4.1.1 and 4.1.2. A record that is not coherent, is truncated, holds
a non-integer code or lacks a stage-1 code fails with a message. `bauvik.sine` has the sine fit,
SNDR, SFDR and the peak error in LSB of 1.2 V / 1024 (the fitted amplitude is scaled to the known
input amplitude, and a record whose fitted amplitude is below one unit fails).

    python3 -m bauvik.calibrate CAL_RECORD TEST_RECORD --cal-amplitude 0.5766 --test-amplitude 0.5348

prints error_lsb, raw_sndr_db, corrected_sndr_db and cal_error_lsb of the test record. The whole
bench's post script (`bauvik.whole`) reads the latched codes of the transient in their windows,
writes the two records and runs the same fit. The fitted table and w2 are right relative to each
other but their common scale against the B3 unit is off by 0.1 to 1.2% on synthetic records; a
common scale is a gain and leaves the corrected linearity alone. The test that asks for the
absolute scale is a strict expected failure and is on the pending list.
