# Bauvik

Bauvik is a 10-bit, 10 MS/s pipelined ADC IP for the baseband of a low-power receiver on SKY130
(sky130A, 1.8 V devices). It resolves 3+3+4 bits in two charge-domain stages and a final 4-bit
flash. Each stage samples on the bottom plates of 16 MIM units per side, the units form the
sub-DAC, and an open-loop residue amplifier of two degenerated PMOS pairs gives a stage gain near
7. Flash 1 uses 4-input StrongARM comparators on a pre-distorted ladder; flashes 2 and 3, which
sample the amplifier outputs, use a static preamplifier ahead of the latch so that the strobe does
not kick the amplifiers. Gain and sub-DAC errors are removed digitally after a foreground
calibration in Python.

```
inp/inn --+--> S1 array (2 x 16 x 62.5 fF) --> A1 (x7) --+--> S2 array (2 x 16 x 15.6 fF) --> A2 (x7.4) --> flash 3 --> d3
          +--> flash 1 --> d1 --> S1 unit switches       +--> flash 2 --> d2 --> S2 unit switches
               (StrongARM)                                    (preamplifier + latch, as flash 3)
cgm_bias --> A1, A2 (A2 at a quarter of A1's current)        clock_buf <-- p1 p1e p2 p2e
```

The circuits are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, one block a file, simulated with ngspice and the kit's models. The stage-1 core (the
sampling array and A1) is drawn by layout/s1_core.py, a klayout.db script, and every converter
bench simulates its extracted netlist (capacitance only). The core measures 189.2 x 87.7 um
(16,599 um2).

![Stage-1 core layout](doc/plots/s1_core_layout.png)

## Results

RESULTS_TABLE

## Running

The main job, the whole converter at typical, prints the corrected SNDR and the peak error
(30 to 40 minutes on one core):

    make whole

The tests: pytest on the Python package, then `signoff run` on every configuration in
signoff/, then the list of open items in signoff/pending:

    make test

Both commands set up their own Python environment in build/venv (NumPy from the system, pytest
and the package from PyPI) and build the core's GDS first. `.ci/run` checks the tools and calls
`make test`.

Longer sweeps, with their results recorded in doc/:

| Target | What it runs | Recorded in |
|---|---|---|
| `make -j 4 crossed` | each block's shortest bench at seven crossed corners (sweeps/crossed.toml) | doc/corners.md |
| `make -j 2 whole-corners` | the whole converter at ss and ff | doc/corners.md |
| `make -j 2 whole-mismatch` | the whole converter with two mismatch samples at tt and at ss | doc/redundancy.md |
| `make plots` | the spectrum and error plots of the last `make whole` | doc/plots |

Note that each whole-converter run takes about 2 GB of memory. Eight of them side by side ran
this 23 GB machine out of memory, so keep `-j` at 4 or less for the whole-converter targets.

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench |
| sky130A under $PDK_ROOT | device models (libs.tech/combined), layers and rules |
| KLayout's Python module ($PYTHON_EXE) | the layout script and its plot |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by signoff |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to the specification's limits |
| Python 3 with NumPy | calibration, measurements and bench post-processing (package bauvik) |
| pytest | tests of the package |

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which holds what is not met or not built
yet.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: cgm_bias, s1_core, s2_array, res_amp2, bootstrap, unit_switch, strongarm, ladder16, flash4, prelatch, flash4p, clock_buf |
| assembly/ | stage1, stage2 and bauvik_adc, connections only |
| layout/ | the klayout.db script of the stage-1 core and the generator of its plot |
| benches/ | ngspice decks and their shared parts |
| bauvik/ | calibration, sine fit, SNDR and SFDR, record files, bench post-processing |
| signoff/ | the converter's and the core's configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration and the generator of its table |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | amplifier, comparator, flash, layout, redundancy and corner notes, the design review table, notes on design failures (doc/notes) |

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
writes the two records and runs the same fit. It also prints A1's largest output where stage 2
samples it (a1_peak_mv) and the range of flash-2 codes in each record. The fitted table and w2
are right relative to each other but their common scale against the B3 unit is off by 0.1 to
1.2% on synthetic records; a common scale is a gain and leaves the corrected linearity alone. The
test that asks for the absolute scale is a strict expected failure and is on the pending list.
