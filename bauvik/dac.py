"""Stage-1 sub-DAC units of the whole converter, from a DAC sweep.

Run as a command bench: the whole converter at the centre of every stage-1 code, and at two more
levels in code 8, gives the 16 DAC levels referred to the input through the stage-1 fit of
bauvik.model, and so the 15 unit weights.
"""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bauvik import model
from bauvik.capture import PERIOD, SAMPLE_INSTANT, CaptureError, capture, read_table
from bauvik.noise import NoiseError

A1_READ = 50e-9  # as stage 2 samples, on the run's 2 ns grid


# LEVEL PLAN

@dataclass(frozen=True)
class Level:
    kind: str  # warm, centre or gain
    volts: float  # differential input at the sampling instant


def dac_plan():
    """Warm-up, the centre of every stage-1 code and two more points in code 8."""
    plan = [Level("warm", 0.0), Level("warm", 0.3), Level("warm", -0.3)]
    plan += [Level("centre", (2 * code - 15) * model.STEP / 2) for code in range(16)]
    return plan + [Level("gain", 0.0125), Level("gain", 0.0625)]


def sample_ns(index):
    return 1e9 * (SAMPLE_INSTANT + index * PERIOD)


def input_sources(plan):
    """PWL input sources behind 50 ohm; each level is set in the previous amplify phase."""
    points = [(0.0, plan[0].volts)]
    for index, level in enumerate(plan[1:], start=1):
        instant = sample_ns(index)
        points += [(instant - 29, points[-1][1]), (instant - 28, level.volts)]
    lines = []
    for name, sign in (("inp", 1), ("inn", -1)):
        pairs = " ".join(f"{time:.3f}n {0.9 + sign * volts / 2:.6f}" for time, volts in points)
        lines.append(f"v{name} {name}_src 0 pwl({pairs})")
        lines.append(f"r{name} {name}_src {name} 50")
    return "\n".join(lines) + "\n"


# RUN

def chain_deck(header, netlist, plan):
    stop = sample_ns(len(plan)) + 100
    body = model.include_paths((model.ROOT / "benches" / "dac_chain.spice").read_text(), model.ROOT / "benches")
    return "\n".join([
        "Bauvik DAC bench: the whole converter at set input levels",
        header.rstrip(),
        netlist.rstrip(),
        input_sources(plan).rstrip(),
        f".tran 2n {stop:.1f}n 0 10n",
        body,
    ])


def value_at(table, column, instant):
    time = table["time"]
    index = int(np.argmin(np.abs(time - instant)))
    if abs(time[index] - instant) > 1e-12:
        raise model.ModelError(f"no table point at {instant * 1e9:.2f} ns")
    return float(table[column][index])


def chain_run(folder, header, netlist, vdd, plan):
    """Stage-1 codes and A1's output as stage 2 samples, one pair a level of the plan."""
    model.run_ngspice(folder, "chain", chain_deck(header, netlist, plan))
    table = read_table(folder / "chain.txt")
    counts, unsteady = capture(table, vdd, 0, len(plan))
    if unsteady:
        raise model.ModelError(f"{unsteady} code bits of the chain run were not steady in their windows")
    outputs = [value_at(table, "a1d", SAMPLE_INSTANT + n * PERIOD + A1_READ) for n in range(len(plan))]
    return counts[:, 0], np.array(outputs)


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    plan = dac_plan()
    codes, outputs = chain_run(folder, header, netlist, float(environment["SIGNOFF_VDD"]), plan)
    static = [n for n, level in enumerate(plan) if level.kind != "warm"]
    gain, cubic, levels = model.fit_stage1([plan[n].volts for n in static], codes[static], outputs[static])
    units, _ = model.unit_weights(levels)
    figures = {"unit_error_mv": model.unit_error_mv(units), "gain": gain, "mean_unit_mv": 1e3 * float(units.mean())}
    figures.update({f"unit{k}_mv": 1e3 * value for k, value in enumerate(units, start=1)})
    return figures


def main():
    try:
        figures = run(os.environ)
    except (KeyError, OSError, ValueError, CaptureError, NoiseError, model.ModelError,
            subprocess.TimeoutExpired) as error:
        print(f"dac: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
