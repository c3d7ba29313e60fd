"""Parameters of the real-number model from the corner's block runs, and the model's own bench.

Run as a command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, simulates the block runs
in $SIGNOFF_DIR, writes model.params there, runs the SystemVerilog model in Icarus on a
calibration record and a near-Nyquist test record, and prints the corrected SNDR and SFDR.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from bauvik.calibration import correct, fit, ideal_coefficients
from bauvik.noise import BOLTZMANN, NoiseError, sampling_units
from bauvik.records import read_record
from bauvik.sine import sfdr_db, sndr_db

ROOT = Path(__file__).resolve().parent.parent
COMPARATORS = 15
STEP = 0.075  # V, flash and DAC step at the nominal references
SLOPE = 0.0188  # V/ns, full-scale sine at 5 MHz through zero

# Records of the model bench
CALIBRATION = {"samples": 4096, "cycles": 223, "amplitude": 0.5766}  # -0.35 dBFS
TEST = {"samples": 4096, "cycles": 2039, "amplitude": 0.5348}  # -1 dBFS, 4.98 MHz

# Offset sigma of the preamplified comparator at taps 1, 8 and 15, 30 samples each, from the
# comparator bench's rows comparator_offset_tap1, _tap8 and comparator_offset (.ci/run of commit
# 92e442e on the schematic, 2026-12-20). Flashes 2 and 3 draw their mismatch offsets from these;
# flash 1's offsets are simulated in its block run.
PRELATCH_SIGMA_MV = {
    "tt": (4.970, 5.197, 8.450),
    "ss": (5.190, 5.625, 8.830),
    "ff": (4.875, 5.003, 8.269),
}


class ModelError(RuntimeError):
    pass


# DECKS

def include_paths(text, folder):
    """A deck's relative .include lines resolved against its own folder."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {(folder / words[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, timeout=3600):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ModelError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return result.stdout


def printed(text, names):
    """Values that a deck printed as 'name = number', each exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ModelError(f"{match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ModelError(f"ngspice printed {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError("the block run did not print " + ", ".join(missing))
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ModelError("non-finite " + ", ".join(bad))
    return values


def unit_size(netlist, cell):
    units = sampling_units(netlist, cell, "tp") + sampling_units(netlist, cell, "tn")
    if len(set(units)) != 1:
        raise ModelError(f"{cell}: the array is not built from one unit size")
    return units[0], len(units) // 2


RESOLUTION_LINE = "let resolution = 1e-3"


def flash1_deck(header, netlist, resolution=1e-3):
    """The flash-1 block run, with its search closed to `resolution` volts."""
    path = ROOT / "benches" / "model_flash1.sp"
    lines = path.read_text().splitlines()
    if lines.count(RESOLUTION_LINE) != 1:
        raise ModelError(f"{path.name} must hold the line '{RESOLUTION_LINE}' once")
    lines[lines.index(RESOLUTION_LINE)] = f"let resolution = {resolution:g}"
    return "\n".join([lines[0], header.rstrip(), netlist.rstrip(),
                      include_paths("\n".join(lines[1:]), path.parent)])


# FITS

def solve_cubic(output, gain, cubic):
    """Residue r with gain r + cubic r^3 = output, by Newton from the linear guess."""
    residue = output / gain
    for _ in range(50):
        slope = gain + 3 * cubic * residue**2
        step = (gain * residue + cubic * residue**3 - output) / slope
        residue -= step
        if abs(step) < 1e-12:
            return residue
    raise ModelError(f"no residue for output {output:.4f} V")


def compression_pct(output, gain, cubic):
    """Shortfall of the output against the linear gain at a given output, in percent."""
    return 100 * (1 - output / (gain * solve_cubic(output, gain, cubic)))


def fit_stage1(levels, codes, outputs):
    """Gain, cubic term and the 16 DAC levels (V, input referred) from y = g r + c r^3,
    r = x - D[B], by Gauss-Newton."""
    levels, codes, outputs = map(np.asarray, (levels, codes, outputs))
    present = sorted(set(codes.tolist()))
    if present != list(range(16)):
        raise ModelError(f"stage-1 codes seen in the chain run: {present}, all 16 are needed")
    gain, cubic = 7.0, 0.0
    dac = np.array([levels[codes == code].mean() for code in range(16)])
    for _ in range(30):
        residue = levels - dac[codes]
        error = gain * residue + cubic * residue**3 - outputs
        jacobian = np.zeros((levels.size, 18))
        jacobian[:, 0] = residue
        jacobian[:, 1] = residue**3
        jacobian[np.arange(levels.size), 2 + codes] = -(gain + 3 * cubic * residue**2)
        step = np.linalg.lstsq(jacobian, -error, rcond=None)[0]
        gain, cubic, dac = gain + step[0], cubic + step[1], dac + step[2:]
        if np.max(np.abs(step)) < 1e-10:
            break
    else:
        raise ModelError("stage-1 fit did not converge")
    return gain, cubic, dac


def fit_stage2(inputs, codes, outputs, units):
    """Gain, cubic term and output offset of A2 from y = g r + c r^3 + o, r = v1 - D2[B2]."""
    inputs, codes, outputs = map(np.asarray, (inputs, codes, outputs))
    residue = inputs - dac_levels(units, 0.0)[codes]
    design = np.column_stack([residue, residue**3, np.ones_like(residue)])
    (gain, cubic, offset), _, rank, _ = np.linalg.lstsq(design, outputs, rcond=None)
    if rank < 3:
        raise ModelError("stage-2 fit is singular")
    return gain, cubic, offset


def dac_levels(units, offset):
    """D(B) = offset + sum of units 1..B less units B+1..15, for B = 0..15."""
    units = np.asarray(units, dtype=float)
    return np.array([offset + units[:code].sum() - units[code:].sum() for code in range(16)])


def unit_weights(levels):
    """Units and offset that reproduce 16 DAC levels exactly."""
    levels = np.asarray(levels, dtype=float)
    units = (levels[1:] - levels[:-1]) / 2
    return units, float(levels[0] + units.sum())


def unit_error_mv(units):
    """Largest distance of a unit weight from the mean unit, mV, with its sign."""
    units = np.asarray(units, dtype=float)
    deviation = units - units.mean()
    return 1e3 * float(deviation[np.argmax(np.abs(deviation))])


def flash_thresholds(span, cm_error, sigmas, draws):
    """Thresholds of a preamplified flash at the next stage: ideal taps, the outer two moved by
    twice the common-mode error toward mid-scale, and the drawn mismatch offsets (V)."""
    thresholds = (np.arange(1, COMPARATORS + 1) - 8) * span / 8
    thresholds[0] += 2 * cm_error
    thresholds[-1] -= 2 * cm_error
    return thresholds + np.asarray(sigmas) * np.asarray(draws)


def tap_sigmas(corner_process):
    try:
        tap1, tap8, tap15 = PRELATCH_SIGMA_MV[corner_process]
    except KeyError:
        raise ModelError(f"no comparator sigma for process {corner_process!r}") from None
    taps = np.arange(1, COMPARATORS + 1)
    return 1e-3 * np.interp(taps, [1, 8, 15], [tap1, tap8, tap15])


# BLOCK RUNS

@dataclass
class Parameters:
    values: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)

    def write(self, path):
        lines = [f"# written by python3 -m bauvik.model from the block runs in {Path(path).parent}"]
        for name, value in self.values.items():
            if np.ndim(value):
                lines.append(name + " " + " ".join(f"{item:.6g}" for item in value))
            else:
                lines.append(f"{name} {value:.6g}")
        Path(path).write_text("\n".join(lines) + "\n")


def mismatch_sample(header):
    first = header.splitlines()[0] if header else ""
    match = re.search(r"\bsample\s+(\d+)", first)
    return int(match.group(1)) if match else 0


@dataclass
class StageRecords:
    """Chain lines of the flash-1 block run, one a cycle from cycle 1 on."""
    kind: np.ndarray  # 0 static search, 1 and 2 ramps, 3 levels beyond full scale
    level: np.ndarray  # V at the sampling instant
    direction: np.ndarray  # slope sign of a ramp, 0 when static
    b1: np.ndarray
    b2: np.ndarray
    a1: np.ndarray  # A1's output difference as stage 2 samples
    a1_cm: np.ndarray
    top: np.ndarray  # stage-1 top-plate difference at the same instant
    a2_before: np.ndarray  # A2's output difference of the cycle before, as flash 3 strobes
    a2_cm_before: np.ndarray


CHAIN_LINE = re.compile(r"^chain\s+(.*)$", re.M)


def stage_records(text):
    rows = []
    for match in CHAIN_LINE.finditer(text):
        fields = match.group(1).split()
        if len(fields) != 11:
            raise ModelError(f"chain line with {len(fields)} fields: {match.group(0)!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"chain line not numeric: {match.group(0)!r}") from None
    if len(rows) < 40:
        raise ModelError(f"the flash-1 block run printed {len(rows)} chain lines, at least 40 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError("non-finite value in the chain lines")
    if not np.array_equal(table[:, 0], np.arange(1, len(rows) + 1)):
        raise ModelError("chain lines are not one a cycle from cycle 1")
    integer = lambda column: table[:, column].astype(int)
    return StageRecords(kind=integer(1), level=table[:, 2], direction=integer(3), b1=integer(4), b2=integer(5),
                        a1=table[:, 6], a1_cm=table[:, 7], top=table[:, 8], a2_before=table[:, 9],
                        a2_cm_before=table[:, 10])


def unit_capacitance(folder, header, netlist):
    """Capacitance of one unit of each array at the corner, fF, from a 1 V/ns ramp."""
    (unit1, _), (unit2, _) = unit_size(netlist, "s1_core"), unit_size(netlist, "s2_array")
    text = run_ngspice(folder, "units", "\n".join([
        "Bauvik model block run: one MIM unit of each array on a ramp",
        header.rstrip(),
        "vunit1 unit1 0 pwl(0 0 1n 0 2n 1 3n 1)",
        f"xunit1 unit1 0 sky130_fd_pr__cap_mim_m3_1 w={unit1[0]} l={unit1[1]}",
        "vunit2 unit2 0 pwl(0 0 1n 0 2n 1 3n 1)",
        f"xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w={unit2[0]} l={unit2[1]}",
        ".tran 0.01n 3n",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran iunit1 avg i(vunit1) from=1.4n to=1.6n",
        "meas tran iunit2 avg i(vunit2) from=1.4n to=1.6n",
        "let cunit1_ff = abs(iunit1) * 1e6",
        "let cunit2_ff = abs(iunit2) * 1e6",
        'echo "cunit1_ff = $&cunit1_ff"',
        'echo "cunit2_ff = $&cunit2_ff"',
        ".endc",
        ".end",
    ]) + "\n")
    values = printed(text, ["cunit1_ff", "cunit2_ff"])
    return values["cunit1_ff"], values["cunit2_ff"]


def extract(environment, resolution=1e-3):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    temperature = float(environment["SIGNOFF_TEMP"])
    process = environment["SIGNOFF_PROCESS"]
    sample = mismatch_sample(header)

    # FLASH 1 AND THE STAGES IN ONE CLOCKED RUN
    text = run_ngspice(folder, "flash1", flash1_deck(header, netlist, resolution))
    names = [f"flash1_threshold{k}_mv" for k in range(1, COMPARATORS + 1)] + ["flash1_instant_ns", "span_mv"]
    flash1 = printed(text, names)
    records = stage_records(text)
    span = 1e-3 * flash1["span_mv"]
    thresholds1 = 1e-3 * np.array([flash1[f"flash1_threshold{k}_mv"] for k in range(1, COMPARATORS + 1)])
    taps = (np.arange(1, COMPARATORS + 1) - 8) / 8
    errors1 = thresholds1 - taps * span

    # stage 1 from the static trials and the levels beyond full scale
    static = np.flatnonzero((records.direction == 0) & ((records.kind == 0) | (records.kind == 3)))
    gain1, cubic1, dac1 = fit_stage1(records.level[static], records.b1[static], records.a1[static])
    units1, offset1 = unit_weights(dac1)
    residue1 = records.level[static] - dac1[records.b1[static]]
    alpha = abs(np.polyfit(residue1, records.top[static], 1)[0])

    # sampler delay from the ramp trials, each against the static DAC level of its code
    delays = []
    for n in np.flatnonzero(records.direction != 0):
        held = dac1[records.b1[n]] + solve_cubic(records.a1[n], gain1, cubic1)
        delays.append((held - records.level[n]) / (records.direction[n] * SLOPE))
    if len(delays) < 2:
        raise ModelError("the flash-1 block run has fewer than two ramp trials")

    # stage 2 from the netlist's units, A2 from every cycle whose next one was printed
    units2_c = [w * l for w, l in sampling_units(netlist, "s2_array", "tp")]
    units2 = span * np.array(units2_c[:COMPARATORS]) / sum(units2_c)
    gain2, cubic2, offset2 = fit_stage2(records.a1[:-1], records.b2[:-1], records.a2_before[1:], units2)
    cm1 = float(np.mean(records.a1_cm))
    cm2 = float(np.mean(records.a2_cm_before[1:]))

    # mismatch offsets of flashes 2 and 3, drawn with the sample's seed
    sigmas = tap_sigmas(process)
    if sample:
        draws = np.random.default_rng(1000 + sample).standard_normal((2, COMPARATORS))
    else:
        draws = np.zeros((2, COMPARATORS))

    # kT/C of the sampled capacitances, stage 2's alpha taken as stage 1's
    unit1_ff, unit2_ff = unit_capacitance(folder, header, netlist)
    kelvin = temperature + 273.15
    noise1 = math.sqrt(2 * BOLTZMANN * kelvin / (alpha * 16e-15 * unit1_ff))
    noise2 = math.sqrt(2 * BOLTZMANN * kelvin / (alpha * 16e-15 * unit2_ff))

    parameters = Parameters()
    parameters.values = {
        "sampler_delay_ns": float(np.mean(delays)),
        "flash1_instant_ns": flash1["flash1_instant_ns"],
        "flash1_thresholds_mv": 1e3 * thresholds1,
        "stage1_dac_offset_mv": 1e3 * offset1,
        "stage1_units_mv": 1e3 * units1,
        "a1_gain": gain1,
        "a1_cubic": cubic1,
        "a1_offset_mv": 0.0,
        "flash2_thresholds_mv": 1e3 * flash_thresholds(span, cm1, sigmas, draws[0]),
        "stage2_dac_offset_mv": 0.0,
        "stage2_units_mv": 1e3 * units2,
        "a2_gain": gain2,
        "a2_cubic": cubic2,
        "a2_offset_mv": 1e3 * offset2,
        "flash3_thresholds_mv": 1e3 * flash_thresholds(span, cm2, sigmas, draws[1]),
        "noise1_uv": 1e6 * noise1,
        "noise2_uv": 1e6 * noise2,
    }
    parameters.figures = {
        "a1_gain": gain1,
        "a1_cubic": cubic1,
        "a2_gain": gain2,
        "a2_cubic": cubic2,
        "alpha": alpha,
        "a1_compression_pct": compression_pct(0.3, gain1, cubic1),
        "unit_error_mv": unit_error_mv(units1),
        "sampler_delay_ns": float(np.mean(delays)),
        "sampler_delay_spread_ns": float(np.max(delays) - np.min(delays)),
        "flash1_instant_ns": flash1["flash1_instant_ns"],
        "flash1_error_mv": 1e3 * float(np.max(np.abs(errors1))),
        "a1_cm_mv": 1e3 * cm1,
        "a2_cm_mv": 1e3 * cm2,
        "span_mv": 1e3 * span,
        "mismatch_sample": sample,
    }
    return parameters


# MODEL RUNS IN ICARUS

def build_model(folder):
    binary = Path(folder) / "model.vvp"
    sources = [str(ROOT / "model" / "bauvik_model.sv"), str(ROOT / "model" / "model_top.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + (result.stdout + result.stderr).strip())
    return binary


def run_model(binary, params, record, samples, cycles, amplitude, seed, noise=True):
    arguments = ["vvp", "-n", str(binary), f"+params={params}", f"+record={record}", f"+samples={samples}",
                 f"+cycles={cycles}", f"+amplitude={amplitude}", f"+seed={seed}", f"+noise={int(noise)}"]
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"FATAL|ERROR", output):
        raise ModelError("the model run failed: " + output.strip())
    return read_record(record)


def calibrate(folder, binary, params, seed):
    record = run_model(binary, params, Path(folder) / "model_calibration.rec", seed=2 * seed + 1, **CALIBRATION)
    return fit(record)


def model_bench(folder, binary, params, seed):
    coefficients = calibrate(folder, binary, params, seed)
    test = run_model(binary, params, Path(folder) / "model_test.rec", seed=2 * seed + 2, **TEST)
    corrected = correct(test, coefficients)
    raw = correct(test, ideal_coefficients())
    return coefficients, {
        "sndr_db": sndr_db(corrected, test.cycles),
        "sfdr_db": sfdr_db(corrected, test.cycles),
        "raw_sndr_db": sndr_db(raw, test.cycles),
        "raw_sfdr_db": sfdr_db(raw, test.cycles),
        "w2": coefficients.w2,
        "lut15": float(coefficients.lut[15]),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        # A 2 mV bracket is enough for SNDR and saves about a trial a comparator in each of the
        # fifteen mismatch runs; the converter bench, which compares codes, closes to 0.25 mV.
        parameters = extract(os.environ, resolution=2e-3)
        params = folder / "model.params"
        parameters.write(params)
        binary = build_model(folder)
        _, results = model_bench(folder, binary, params, parameters.figures["mismatch_sample"])
    except (KeyError, OSError, ValueError, NoiseError, ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("Model figures: SystemVerilog model in Icarus with parameters from this corner's block runs.")
    for name, value in {**parameters.figures, **results}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
