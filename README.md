# Bauvik

Bauvik is a 10-bit, 10 MS/s pipelined ADC IP for the baseband of a low-power receiver on SKY130
(sky130A, 1.8 V devices). It resolves 3+3+4 bits in two charge-domain stages and a final 4-bit
flash. Each stage samples on the bottom plates of 16 MIM units per side, the units form the
sub-DAC, and an open-loop residue amplifier of two degenerated PMOS pairs gives a gain near 8.
Gain and sub-DAC errors are removed digitally after a foreground calibration in Python.

```
inp/inn --+--> S1 array (2 x 16 x 62.5 fF) --> A1 (x8) --+--> S2 array (2 x 16 x 15.6 fF) --> A2 (x8) --> flash 3 --> d3
          +--> flash 1 --> d1 --> S1 unit switches       +--> flash 2 --> d2 --> S2 unit switches
cgm_bias --> A1, A2 (A2 at a quarter of A1's current)        clock_buf <-- p1 p1e p2 p2e
```

The circuits are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, one block a file, simulated with ngspice and the kit's models.

## Results

RESULTS_TABLE

## Running

The main job, the whole converter at typical, prints the corrected SNDR and the peak error
(about 40 minutes on one core):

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
| cells/ | leaf blocks, one subcircuit a file: cgm_bias, s1_core, s2_array, res_amp2, bootstrap, unit_switch, strongarm, flash4, clock_buf |
| assembly/ | stage1, stage2 and bauvik_adc, connections only |
| benches/ | ngspice decks and their shared parts |
| bauvik/ | calibration, sine fit, SNDR and SFDR, record files, bench post-processing |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design notes, the design review table and notes on design failures |

CALIBRATION_SECTION
