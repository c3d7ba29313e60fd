"""Post-processing of the whole-converter bench: capture the two records, calibrate on the first,
measure the second. Run with the bench's run folder as argument or in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from bauvik.calibrate import parse_arguments, run
from bauvik.capture import CaptureError, capture, read_table, residue_peak
from bauvik.records import Record, write_record

# RECORD PLAN OF benches/whole.sp
CALIBRATION = {"first": 4, "samples": 64, "cycles": 7, "amplitude": 0.5766}
TEST = {"first": 70, "samples": 64, "cycles": 31, "amplitude": 0.5348}


def take(table, vdd, plan):
    counts, unsteady = capture(table, vdd, plan["first"], plan["samples"])
    record = Record(plan["cycles"], counts[:, 0], counts[:, 1], counts[:, 2])
    return record, unsteady


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder.is_dir() or vdd is None:
        print("whole: error: needs the run folder and SIGNOFF_VDD", file=sys.stderr)
        return 1
    try:
        table = read_table(folder / "codes.txt")
        calibration, unsteady_cal = take(table, float(vdd), CALIBRATION)
        test, unsteady_test = take(table, float(vdd), TEST)
        write_record(folder / "calibration.rec", calibration)
        write_record(folder / "test.rec", test)
        options = parse_arguments([
            str(folder / "calibration.rec"), str(folder / "test.rec"),
            "--cal-amplitude", str(CALIBRATION["amplitude"]),
            "--test-amplitude", str(TEST["amplitude"]),
        ])
        results = run(options)
        peak = max((residue_peak(table, plan["first"], plan["samples"]) for plan in (CALIBRATION, TEST)), key=abs)
    except (OSError, ValueError, CaptureError) as error:
        print(f"whole: error: {error}", file=sys.stderr)
        return 1

    histogram = np.bincount(calibration.b1, minlength=16)
    print("calibration B1 histogram: " + " ".join(str(count) for count in histogram), file=sys.stderr)
    for name, value in results:
        print(f"{name} = {value:.4f}")
    print(f"unsteady_bits = {unsteady_cal + unsteady_test}")
    print(f"a1_peak_mv = {1000 * peak:.1f}")
    for name, record in (("cal", calibration), ("test", test)):
        print(f"b2_min_{name} = {int(record.b2.min())}")
        print(f"b2_max_{name} = {int(record.b2.max())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
