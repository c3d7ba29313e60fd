import argparse
import sys

from bauvik.calibration import correct, fit, ideal_coefficients
from bauvik.records import read_record
from bauvik.sine import peak_error_lsb, sndr_db

DESCRIPTION = """\
Fit the stage-1 table and w2 on a calibration record, apply them to a test
record and print the test record's peak sine fit error in 10-bit LSB and its
SNDR with ideal and with fitted weights. Each record file carries its own
sample and cycle counts.
"""

EPILOG = """\
output lines (X in decimal):
  error_lsb = X          peak |residual| of the corrected test record, LSB of 1.2 V / 1024
  raw_sndr_db = X        test record with LUT[k] = 64 k and w2 = 8
  corrected_sndr_db = X  test record with the fitted table and w2
  cal_error_lsb = X      peak |residual| of the corrected calibration record

Any failure prints a message on stderr and exits with status 1.
"""


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m bauvik.calibrate",
        description=DESCRIPTION,
        epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("calibration", metavar="CAL_RECORD", help="record to fit the coefficients on")
    parser.add_argument("test", metavar="TEST_RECORD", help="record to correct and measure")
    parser.add_argument(
        "--cal-amplitude", type=float, required=True, metavar="VOLTS",
        help="calibration input amplitude, V peak differential",
    )
    parser.add_argument(
        "--test-amplitude", type=float, required=True, metavar="VOLTS",
        help="test input amplitude, V peak differential",
    )
    return parser.parse_args(arguments)


def run(options):
    calibration = read_record(options.calibration)
    test = read_record(options.test)

    coefficients = fit(calibration)
    corrected = correct(test, coefficients)
    raw = correct(test, ideal_coefficients())
    refit = correct(calibration, coefficients)

    return [
        ("error_lsb", peak_error_lsb(corrected, test.cycles, options.test_amplitude)),
        ("raw_sndr_db", sndr_db(raw, test.cycles)),
        ("corrected_sndr_db", sndr_db(corrected, test.cycles)),
        ("cal_error_lsb", peak_error_lsb(refit, calibration.cycles, options.cal_amplitude)),
    ]


def main(arguments=None):
    options = parse_arguments(arguments)
    try:
        results = run(options)
    except (OSError, ValueError) as error:
        print(f"calibrate: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
