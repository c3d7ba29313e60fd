import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/bauvik_datapath.sv", "model/bauvik_model.sv", "tests/datapath/datapath_tb.sv")
TOP = "datapath_tb"
FIGURES = ("compared", "mismatches", "reset_errors", "unknown_outputs", "code_min", "code_max", "bubbles",
           "clipped", "saturated_low", "saturated_high")
PIN_MIN, PIN_MAX = -(1 << 17), (1 << 17) - 1
FIRST_EDGE_NS = 123.0
PERIOD_NS = 100.0


class DatapathError(RuntimeError):
    pass


def ideal_coefficients(gain1, gain2):
    """Q12.6 table and w2 of an ideal chain: LUT[k] = gain1 gain2 k, w2 = gain2."""
    lut = [round(64 * gain1 * gain2 * k) for k in range(1, 16)]
    return lut, round(64 * gain2)


# CASES

@dataclass(frozen=True)
class Case:
    name: str
    params: str  # from the project's root
    lut: tuple
    w2: int
    samples: int = 4096
    cycles: int = 2039
    amplitude: float = None
    reset_at: float = None
    reset_for: float = 0.0
    needs: tuple = ()

    def lost(self):
        """Samples a mid-run reset takes out of the comparison.

        Sample n is captured at edge E_n = 123 ns + n x 100 ns, comes out at E_n + 200 ns and is
        checked at the falling edge after that, so it is lost when the reset overlaps
        E_n .. E_n + 250 ns.
        """
        if self.reset_at is None:
            return 0
        end = self.reset_at + self.reset_for
        edges = (FIRST_EDGE_NS + n * PERIOD_NS for n in range(self.samples))
        return sum(1 for edge in edges if edge <= end and edge + 2.5 * PERIOD_NS >= self.reset_at)


IDEAL = ideal_coefficients(8, 8)
GAIN85 = ideal_coefficients(8.5, 8.5)

# Fitted to tests/cases/cal_64.rec (stage gains 7.6 and 8.3) and rounded to Q12.6
FITTED = ((4060, 8121, 12187, 16230, 20262, 24293, 28372, 32397, 36433, 40464, 44526, 48577,
           52621, 56672, 60727), 534)

# Table stretched past both ends of the output: LUT[1] = -200, LUT[15] = 1900, w2 = 12
STRETCHED = (tuple(64 * (150 * k - 350) for k in range(1, 16)), 64 * 12)

# Pins at alternating extremes. With every pin at its maximum instead, the sum at the top code
# needs all 23 bits.
ALTERNATING = tuple(PIN_MIN if k % 2 else PIN_MAX for k in range(1, 16))

CASES = (
    Case("ideal", "tests/cases/model_ideal.params", *IDEAL),
    Case("full_scale", "tests/cases/model_gain85.params", *GAIN85, amplitude=0.6),
    Case("over_range", "tests/cases/model_gain85.params", *GAIN85, amplitude=0.66, needs=("clipped",)),
    Case("fitted", "tests/cases/model_ideal.params", *FITTED, amplitude=0.576),
    Case("bubbles", "tests/datapath/model_bubbles.params", *IDEAL, needs=("bubbles",)),
    Case("saturation", "tests/cases/model_gain85.params", *STRETCHED, samples=1024, cycles=509, amplitude=0.66,
         needs=("saturated_low", "saturated_high")),
    Case("pins_negative", "tests/cases/model_ideal.params", ALTERNATING, PIN_MIN, samples=512, cycles=251,
         amplitude=0.6, needs=("saturated_low",)),
    Case("pins_positive", "tests/cases/model_gain85.params", (PIN_MAX,) * 15, PIN_MAX, samples=512,
         cycles=251, amplitude=0.66, needs=("clipped", "saturated_high")),
    Case("reset", "tests/cases/model_ideal.params", *IDEAL, samples=512, cycles=251, reset_at=20037.0,
         reset_for=310.0),
)


def coefficient_text(case):
    values = list(case.lut) + [case.w2]
    if len(case.lut) != 15:
        raise DatapathError(f"{case.name}: table needs 15 entries, got {len(case.lut)}")
    outside = [value for value in values if not PIN_MIN <= value <= PIN_MAX]
    if outside:
        raise DatapathError(f"{case.name}: {outside[0]} does not fit Q12.6")
    lines = [f"lut{k} {value}" for k, value in enumerate(case.lut, start=1)]
    lines.append(f"w2 {case.w2}")
    return "\n".join(lines) + "\n"


def plusargs(case, folder):
    arguments = [
        f"+case={case.name}",
        f"+params={ROOT / case.params}",
        f"+coefficients={folder / (case.name + '.coef')}",
        f"+samples={case.samples}",
        f"+cycles={case.cycles}",
    ]
    if case.amplitude is not None:
        arguments.append(f"+amplitude={case.amplitude}")
    if case.reset_at is not None:
        arguments += [f"+reset_at={case.reset_at}", f"+reset_for={case.reset_for}"]
    return arguments


# LOG

LINE = re.compile(r"([a-z_]+) = (.*)")


def parse_log(text):
    """Figures of one bench run; every one must be there exactly once as a whole number."""
    values = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if match is None or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise DatapathError(f"{name} printed twice")
        if not re.fullmatch(r"[0-9]+", value.strip()):
            raise DatapathError(f"{name} = {value!r} is not a count")
        values[name] = int(value)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise DatapathError("bench did not print " + ", ".join(missing))
    return values


def check_case(case, values):
    """The bench must have compared every sample it should and reached what the case is for."""
    wanted = case.samples - case.lost()
    if values["compared"] != wanted:
        raise DatapathError(f"{case.name}: compared {values['compared']} samples, expected {wanted}")
    for name in case.needs:
        if values[name] == 0:
            raise DatapathError(f"{case.name}: no sample reached {name}, the case tests nothing")


# RUN

def run_command(arguments, folder, log_name):
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise DatapathError(f"{arguments[0]} exited with {result.returncode}: " + " | ".join(tail))
    return result.stdout


def run(folder, cases=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "datapath_tb.vvp"
    run_command(["iverilog", "-g2012", "-s", TOP, "-o", str(binary)] + [str(ROOT / source) for source in SOURCES],
                folder, "compile.log")

    totals = dict.fromkeys(FIGURES, 0)
    for case in cases:
        (folder / (case.name + ".coef")).write_text(coefficient_text(case))
        output = run_command(["vvp", "-n", str(binary)] + plusargs(case, folder), folder, case.name + ".log")
        try:
            values = parse_log(output)
        except DatapathError as error:
            raise DatapathError(f"{case.name}: {error}") from None
        check_case(case, values)
        print(f"case {case.name}: {values['compared']} compared, {values['mismatches']} mismatches, "
              f"output {values['code_min'] / 4:g} to {values['code_max'] / 4:g}, "
              f"{values['unknown_outputs']} unknown output bits, {values['bubbles']} with bubbles, "
              f"{values['clipped']} clipped, "
              f"{values['saturated_low']} low and {values['saturated_high']} high saturated")
        for name in FIGURES:
            totals[name] += values[name]
    return totals


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m bauvik.datapath [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("datapath: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        totals = run(Path(folder).resolve())
    except (DatapathError, OSError) as error:
        print(f"datapath: error: {error}", file=sys.stderr)
        return 1
    for name in ("compared", "mismatches", "unknown_outputs"):
        print(f"{name} = {totals[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
