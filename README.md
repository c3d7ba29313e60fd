# Bauvik

Bauvik is a 10-bit, 10 MS/s pipelined ADC IP for the baseband of a low-power receiver on SKY130
(sky130A, 1.8 V devices). It resolves 3+3+4 bits in two charge-domain stages and a final 4-bit
flash. Each stage samples on the bottom plates of 16 MIM units per side, the units form the
sub-DAC, and an open-loop residue amplifier of two degenerated PMOS pairs gives a stage gain of
about 7.4 to 7.7. Flash 1 samples with the array: each comparator holds the input on its own
capacitors through the array's bootstrapped gates, splits them k : 16 - k between the references
after p1 falls, and decides with a PMOS-input latch and an SR latch, so it needs no ladder.
Flashes 2 and 3, which sample the amplifier outputs, use a static preamplifier ahead of the latch
so that the strobe does not kick the amplifiers. Gain and sub-DAC errors are removed after a foreground calibration in
Python by a fixed-point SystemVerilog datapath (rtl/) with its coefficients on pins, which goes
through the kit's stock OpenROAD flow (flow/). A real-number SystemVerilog model (model/), with
its parameters from block runs of the circuits at each corner and mismatch sample, carries the
long records. The datasheet is doc/datasheet.md.

```
inp/inn --+--> S1 array (2 x 16 x 62.5 fF) --> A1 (x7.6) --+--> S2 array (2 x 16 x 15.6 fF) --> A2 (x7.4) --> flash 3 --> d3
          +--> flash 1 --> d1 --> S1 unit switches         +--> flash 2 --> d2 --> S2 unit switches
               (sampled on the array's gates, split caps)       (preamplifier + latch, as flash 3)
cgm_bias --> A1, A2 (A2 at a quarter of A1's current)        clock_buf <-- p1 p1e p2 p2e
```

The circuits are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, one block a file, simulated with ngspice and the kit's models. The stage-1 core (the
sampling array and A1) is drawn by layout/s1_core.py, a klayout.db script, and every converter
bench simulates its extracted netlist (capacitance only). The core measures 189.2 x 87.7 um
(16,599 um2).

![Stage-1 core layout](doc/plots/s1_core_layout.png)

## Results

Every figure below is from one `.ci/run` on a clean clone of commit 6e07884 (2026-12-22, this
machine, 8 cores), that is `signoff run signoff/bauvik.toml` and `signoff run
signoff/s1_core.toml`. The stage-1 core is its extracted layout (capacitance only) and every
other block its schematic; signoff's table calls such a row "met on the schematic". Model rows
come from the real-number model in Icarus, with its parameters from block runs at the same corner
and mismatch sample. The datasheet (doc/datasheet.md) has the figures at each corner.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| sndr_nyquist: corrected SNDR near Nyquist (model, 5 mismatch samples a corner) | at least 52 dB | 57.65 dB | ss, sample 4 | model | met |
| sndr_stretch / sfdr_stretch (model) | at least 56 / 62 dB | 57.65 / 77.53 dB | ss / ff | model | met (stretch, printed) |
| converter_error: 64-sample record, corrected with the model's coefficients | at most 3 LSB | 0.86 LSB | tt | converter | met |
| model_agreement: uncorrected codes, model against transistors | at most 1.5 LSB rms | 0.47 LSB | ss | converter | met |
| converter_typical: peak error after calibration on a first record | at most 3 LSB | 0.96 LSB | tt | whole | met |
| supply_current | at most 1 mA | 0.506 mA | tt | whole | met |
| residue_gain | 6.5 to 8.5 | 7.36 to 7.70 | ff, -40 C / ss, 85 C | residue | met |
| residue_settling (end-code steps) | at most 1% | 0.41% | ss, 85 C | residue | met |
| input_noise (estimate from kT/C and .noise) | at most 250 uV | 181.8 uV | ff, 85 C | noise | met |
| cm_loop_stability (double injection, worse of A1 in both stage-2 phases and A2) | at least 60 deg | 66.1 deg | ss (A2) | cmloop | met |
| cm_loop_method_error: double injection on a reference loop against its closed form (project) | at most 0.1 deg | 0 deg | every corner | cmloop | met |
| comparator_offset (preamplified comparator, tap 15) | at most 10 mV sigma | 8.83 mV | ss, 30 samples | comparator | met |
| bias_startup | at most 10 us | 0 us | every corner, -40 and 85 C | startup | met |
| datapath_bench / datapath_reset (Icarus) | 0 / 0 | 0 / 0 | once | datapath | met |
| datapath_setup_slack / _hold_slack (OpenROAD, sky130hd, 100 ns, slow and fast, 5% derate) | at least 0 ns | 22.08 / 0.159 ns | slow / fast | flow | met |
| datapath_violations | 0 | 0 | once | flow | met |
| residue_gain of the core alone (s1_core configuration) | 6.5 to 8.5 | met, 2 of 2 items | -40 to 85 C | core | met, with DRC, LVS and the layout fault |
| flash1_offset: sampled flash-1 comparator, sigma at the converter input (project) | at most 8.5 mV | 8.06 mV | ff, 30 samples | flash1_comp | met |
| flash1_decision: decision before the DAC step at 1 mV overdrive (project) | at least 1 ns | 1.23 ns | ss | flash1_comp | met |
| flash1_aperture: flash 1's sampling instant against the array's (project) | at most 0.1 ns | 0.079 ns | ff | sampler | met |
| flash1_threshold_error: static thresholds, model's block run to 0.1 mV (project) | at most 3 mV | 1.41 mV | ss | converter | met |
| flash2_threshold_error (project) | at most 6 mV | 5.88 mV | ss | flash | met |
| comparator_offset_tap1 / _tap8 (project) | at most 10 mV sigma | 5.19 / 5.62 mV | ss, 30 samples | comparator | met |
| comparator_decision (project) | at most 1.5 ns | 0.57 ns | ss | comparator | met |
| a1_offset, mean and 3 sigma (project) | within 10.5 mV | -10.35 to 10.55 mV | ff, 30 samples | offset | not met, pending |
| a2_offset, mean and 3 sigma (project) | within 14.5 mV | -10.78 to 12.13 mV | ff, 30 samples | offset | met |
| a1_swing (project) | at least 0.8 V | 0.892 V | ss, -40 C | swing | met |
| a1_compression at 300 mV output (project, model fit) | at most 1% | 1.59% | ss | converter | not met, pending |
| residue_cm_error / residue_cm2_error (project) | at most 5 mV | 3.23 / 2.61 mV | ss, 85 C / tt, -40 C | residue | met |
| sampler_delay (project) | at most 0.3 ns | 0.281 ns | ss, 85 C | sampler | met |
| strobe_lag_min / _max (project) | 0.1 to 0.3 ns | 0.159 / 0.233 ns | ff / ss | clock | met |
| stage1_unit_error (project) | within 3.7 mV | -0.21 mV | tt | dac | met |

The verdicts were SIGNOFF OPEN for the converter, with its two failing items (a1_compression and
a1_offset) on the pending list, and SIGNOFF PASS for the stage-1 core. The planted faults were caught: a
start-up gate on the wrong bias net (bias_startup), a stage-1 unit on swapped references
(stage1_unit_error), w2 with the wrong fixed-point shift (datapath_bench) and a missing strap row
in the core's layout (LVS).

The model and the transistors agree within 0.38, 0.47 and 0.43 LSB rms at tt, ss and ff: flash 1
now decides on its own sample, so the model places its decisions by static thresholds, and 9 to
14 of the 64 uncorrected codes differ, by about one code each. A1's compression at 300 mV output,
from the cubic term of the model's fit, is 0.96 to 1.59% against the 1% that the architecture aims
at, and stands on the pending list. A1's offset at ff (mean and 3 sigma of 30 samples) came out at
10.55 mV against 10.5: the same seeds on the previous layout's extracted netlist give 8.61 mV with
the present circuit, so the redrawn layout's new mismatch draws moved it, and it is listed with that
account (doc/notes/cm-loop-sense-pole.md).

The whole-converter run at typical gave a corrected SNDR of 57.84 dB and a raw SNDR of 48.13 dB
on its 64-sample test record, calibrated on its own first record. The supply current was 0.506
mA, and the reference current, drawn from vrefp by the ladders of flashes 2 and 3 and the
sub-DACs, was 0.196 mA, down from 0.522 mA with flash 1's old ladder. Its transient is noiseless.

### CI time

That `.ci/run` took 37.5 minutes of wall time (2248 s in `make test`) and 256.1 CPU-minutes in
all (248.7 minutes user and 7.4 system time of the processes it waited for, from `/usr/bin/time`),
on 8 cores. Each bench's time below is the span of its run folders, which for one-thread ngspice
runs is close to their CPU time (bauvik/bench_times.py, printed by `.ci/run`):

| Configuration | Bench | Minutes |
|---|---|---|
| bauvik | model (15 mismatch runs) | 78.2 |
| bauvik | converter (3 corners) | 60.5 |
| bauvik | whole | 22.5 |
| bauvik | flash | 20.3 |
| bauvik | sampler | 19.0 |
| bauvik | residue | 15.8 |
| bauvik | flash1_comp | 8.1 |
| bauvik | comparator | 5.2 |
| bauvik | offset | 3.9 |
| bauvik | fault stage1_unit_wrong_reference | 3.8 |
| bauvik | clock | 3.6 |
| bauvik | flow | 3.4 |
| bauvik | dac | 3.3 |
| bauvik | cmloop | 2.9 |
| bauvik | startup | 2.3 |
| bauvik | fault startup_gate_on_nbias | 1.0 |
| bauvik | noise | 0.5 |
| bauvik | swing | 0.2 |
| bauvik | datapath | 0.1 |
| bauvik | fault datapath_w2_shift | 0.1 |
| s1_core | core | 2.9 |
| s1_core | fault core_strap_missing_row | 0.0 |

The speed reference is the residue bench at tt, 27 C of the same run: 96 s, against 178 s in the
clean-clone run of 9108e82 on 2026-12-21 with the free time step (the residue and sampler benches
now take fixed steps). The machine therefore ran this CI about 1.85 times faster than that one, and
the 256 CPU-minutes compare with about 470 at that run's speed, not with its 546.5. The aim is at
most half of the 714 CPU-minutes that the landed converter's CI took on a clean clone on a machine
of this kind, 357 CPU-minutes, and the design review asks for at most 200. Speed for speed neither is
met: the fifteen model runs and three converter corners hold 139 of the 256 minutes. It stands
on the pending list (ci_cpu_time). What brought the run inside CI's 120 minutes is in
doc/notes/ngspice-setup-time.md (jemalloc for ngspice's model build), the whole bench without
timestep marks (doc/notes/flash1-decision-timestep.md), and the stage-1 core's configuration run
beside the converter's. The cmloop bench's double injection takes 2.9 CPU-minutes for its three
corners, about as long as the voltage break took.

![Spectrum of the model's test record](doc/plots/model_spectrum.png)
![SNDR against corner](doc/plots/sndr_corners.png)

The datasheet's plots are generated by `make datasheet-plots` (bauvik/datasheet_plots.py, with
matplotlib), and the whole bench's plots (doc/plots/whole_spectrum.png and whole_error.png) by
`python3 -m bauvik.plots`, all from the run folders of the CI run above.

## Running

The main job, the whole converter at typical, prints the corrected SNDR and the peak error
(about an hour on one core):

    make whole

The tests: pytest on the Python package, then `signoff run` on every configuration in
signoff/, then the list of open items in signoff/pending:

    make test

Both commands set up their own Python environment in build/venv (NumPy from the system, pytest
and the package from PyPI) and build the core's GDS first. `.ci/run` checks the tools and calls
`make test`.

Single parts, each one `signoff sim` of one bench at typical:

| Target | What it runs |
|---|---|
| `make model` | the model's block runs and the model bench, two mismatch samples |
| `make converter` | the converter bench: block runs, the model's calibration and one transistor record |
| `make datapath` | the datapath's Icarus testbench and reset test |
| `make flow` | the datapath through OpenROAD, timed at the slow and fast corners |
| `make datasheet-plots` | the datasheet's plots from the last `signoff run` (needs matplotlib) |

Longer sweeps, with their results recorded in doc/:

| Target | What it runs | Recorded in |
|---|---|---|
| `make -j 4 crossed` | each block's shortest bench at seven crossed corners (sweeps/crossed.toml) | doc/corners.md |
| `make -j 3 whole-corners` | the whole converter at ss and ff and at sf, -40 C, 1.7 V | doc/corners.md |
| `make -j 2 whole-mismatch` | the whole converter with two mismatch samples at tt and at ss | doc/redundancy.md |
| `make plots` | the spectrum and error plots of the last `make whole` | doc/plots |

Each whole-converter run takes about 2.5 GB of memory, so keep `-j` at 4 or less for the
whole-converter targets beside anything else on a 23 GB machine. Every signoff command of the
Makefile runs with jemalloc preloaded (Debian's libjemalloc2), which builds ngspice's per-device
models about three times faster when all cores are busy (doc/notes/ngspice-setup-time.md).

## Tools

| Tool | Use |
|---|---|
| ngspice (45) | every bench, with jemalloc (libjemalloc2) preloaded by the Makefile |
| sky130A under $PDK_ROOT | device models (libs.tech/combined), layers and rules, sky130_fd_sc_hd Liberty |
| KLayout's Python module ($PYTHON_EXE) | the layout script and the layout plots |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by signoff |
| Icarus Verilog (13) | the real-number model and the datapath's testbench |
| yosys (read_slang), OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME) | the datapath's flow, flow/run.sh |
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to the specification's limits |
| Python 3 with NumPy | calibration, model parameters, measurements and bench post-processing (package bauvik) |
| pytest | tests of the package |
| matplotlib | plots only (`pip install -e ".[plots]"`) |

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every
failing item is on the pending list, signoff/pending, which holds what is not met or not built
yet.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf blocks, one subcircuit a file: cgm_bias, s1_core, s2_array, res_amp2, bootstrap, unit_switch, flash1_comp, flash1, ladder16, prelatch, flash4p, clock_buf |
| assembly/ | stage1, stage2 and bauvik_adc, connections only |
| layout/ | the klayout.db script of the stage-1 core and the generator of its plot |
| benches/ | ngspice decks and their shared parts, the model's block runs |
| model/ | the real-number SystemVerilog model and its stand-alone top |
| rtl/ | the fixed-point datapath |
| flow/ | the datapath's OpenROAD flow script, configuration, constraints and timing scripts |
| bauvik/ | calibration, sine fit, SNDR and SFDR, record files, the model's parameter fits, the command benches (model, converter, dac, datapath, noise), plots |
| signoff/ | the converter's and the core's configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration and the generator of its table |
| tests/ | pytest tests, the datapath's testbench (tests/datapath), test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet, model, datapath, flow, amplifier, comparator, flash, layout, redundancy and corner notes, the design review table, notes on design failures (doc/notes) |

## Calibration

The package `bauvik` fits the correction y = LUT[B1] + w2 B2 + B3 (flash-3 LSB, LUT[0] = 0) to one
coherent calibration record, together with the offset and the two quadrature terms of the sine,
following the lookup-table model in "High Speed Data Converter Circuits in Si-Ge", sections 4.1.1
and 4.1.2. `fit` chooses between two least-squares fits by the record length, and the result's
`method` names the one it used.

| Record | Fit | Common scale of the table and w2 against the B3 unit |
|---|---|---|
| 16384 samples or more | `fit_transitions`, method "transitions" | unbiased, within 0.1% at 32768 samples without noise and at 1048576 samples with 0.3 mV rms input noise |
| shorter | `fit_per_sample`, method "per-sample" | biased by 0.1 to 2%, and by about 1% more with 0.3 mV rms input noise |

The transition fit takes every flash-3 code transition level inside a (B1, B2) cell from the
cumulative histogram of the codes and maps it to the midpoint of its two codes. The per-sample fit
writes one equation for every sample, and the flash-3 quantization flattens its fine slope, so its
table and w2 are right relative to each other but share a scale error. A common scale is a gain
and leaves the corrected linearity alone. The whole-converter bench's transistor records hold 64
samples and take the per-sample fit with its scale error. The model bench and the converter
bench calibrate on a 16384-sample model record with the transition fit (they print
fit_on_transitions = 1), and the converter bench applies those coefficients to its 64-sample
transistor record.

A record that is not coherent, is truncated, holds a non-integer code or lacks a stage-1 code
fails with a message. `bauvik.sine` has the sine fit, SNDR, SFDR and the peak error in LSB of
1.2 V / 1024 (the fitted amplitude is scaled to the known input amplitude, and a record whose
fitted amplitude is below one unit fails).

    python3 -m bauvik.calibrate CAL_RECORD TEST_RECORD --cal-amplitude 0.5766 --test-amplitude 0.5348

prints error_lsb, raw_sndr_db, corrected_sndr_db and cal_error_lsb of the test record. The whole
bench's post script (`bauvik.whole`) reads the latched codes of the transient in their windows,
writes the two records and runs the same fit. It also prints A1's largest output where stage 2
samples it (a1_peak_mv) and the range of flash-2 codes in each record.
