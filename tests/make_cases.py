"""Writes the record files in tests/cases from the behavioural pipeline model.

Run from the project root: python3 tests/make_cases.py
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

from pipeline_model import convert, mismatch, sine  # noqa: E402
from bauvik.records import Record, format_record, write_record  # noqa: E402

CASES = HERE / "cases"


def main():
    unit_errors, offsets = mismatch(11, unit_sigma=0.003)
    offsets[2] = 0.0

    calibration = Record(7, *convert(sine(64, 7, 0.5766, 0.3), 7.6, 8.3, unit_errors, offsets))
    test = Record(13, *convert(sine(64, 13, 0.5348, 1.1), 7.6, 8.3, unit_errors, offsets))
    write_record(CASES / "cal_64.rec", calibration)
    write_record(CASES / "test_64.rec", test)

    # a sine held below the top threshold, so B1 = 15 never occurs
    low = Record(7, *convert(sine(64, 7, 0.5766, 0.3, offset=-0.06), 7.6, 8.3, unit_errors, offsets))
    if np.bincount(low.b1, minlength=16)[15] != 0:
        raise SystemExit("missing-code case still holds B1 = 15")
    write_record(CASES / "missing_code.rec", low)

    # DAMAGED COPIES OF THE CALIBRATION RECORD
    lines = format_record(calibration).splitlines(keepends=True)
    damaged = {
        "truncated.rec": lines[:41],
        "non_integer.rec": lines[:9] + ["8 3.5 7\n"] + lines[10:],
        "partial_line.rec": lines[:20] + ["8 3\n"] + lines[21:],
        "no_line_end.rec": lines[:-1] + [lines[-1].rstrip("\n")],
        "out_of_range.rec": lines[:5] + ["16 3 7\n"] + lines[6:],
        "missing_header.rec": lines[1:],
        "garbled_header.rec": ["# samples 64 cycles seven\n"] + lines[1:],
        "extra_sample.rec": lines + ["7 7 7\n"],
    }
    for name, content in damaged.items():
        (CASES / name).write_text("".join(content))


if __name__ == "__main__":
    main()
