"""Stage-1 sub-DAC units of the whole converter, the model's DAC sweep on its own.

Run as a command bench: the chain run of the model at the centre of every stage-1 code gives the
16 DAC levels referred to the input, and so the 15 unit weights that the model takes.
"""

import os
import subprocess
import sys
from pathlib import Path

from bauvik import model
from bauvik.capture import CaptureError
from bauvik.noise import NoiseError


def run(environment):
    folder = Path(environment["SIGNOFF_DIR"])
    header = Path(environment["SIGNOFF_HEADER"]).read_text()
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    plan = model.dac_plan()
    chain = model.chain_run(folder, header, netlist, float(environment["SIGNOFF_VDD"]), plan)
    static = [n for n, level in enumerate(plan) if level.kind != "warm"]
    gain, cubic, levels = model.fit_stage1([plan[n].volts for n in static], chain.counts[static, 0],
                                           [chain.a1[n] for n in static])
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
