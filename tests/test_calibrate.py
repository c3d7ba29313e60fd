import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bauvik.calibrate import main
from bauvik.calibration import correct, fit, ideal_coefficients
from bauvik.records import read_record
from bauvik.sine import peak_error_lsb, sndr_db

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"(error_lsb|raw_sndr_db|corrected_sndr_db|cal_error_lsb) = (-?[0-9]+\.[0-9]{4})")


def run_module(*arguments):
    environment = dict(os.environ)
    environment.pop("PYTHONPATH", None)
    return subprocess.run(
        [sys.executable, "-m", "bauvik.calibrate", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def figure(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.M).group(1))


def test_prints_figures_of_the_test_record():
    result = run_module(
        CASES / "cal_64.rec", CASES / "test_64.rec", "--cal-amplitude", "0.5766", "--test-amplitude", "0.5348"
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""

    lines = result.stdout.splitlines()
    assert [LINE.fullmatch(line).group(1) for line in lines] == [
        "error_lsb", "raw_sndr_db", "corrected_sndr_db", "cal_error_lsb",
    ]
    printed = {LINE.fullmatch(line).group(1): float(LINE.fullmatch(line).group(2)) for line in lines}

    calibration = read_record(CASES / "cal_64.rec")
    test = read_record(CASES / "test_64.rec")
    coefficients = fit(calibration)
    corrected = correct(test, coefficients)
    expected = {
        "error_lsb": peak_error_lsb(corrected, 13, 0.5348),
        "raw_sndr_db": sndr_db(correct(test, ideal_coefficients()), 13),
        "corrected_sndr_db": sndr_db(corrected, 13),
        "cal_error_lsb": peak_error_lsb(correct(calibration, coefficients), 7, 0.5766),
    }
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=6e-5)

    assert printed["error_lsb"] < 1.5
    assert printed["corrected_sndr_db"] > printed["raw_sndr_db"] + 5.0


def test_amplitudes_are_not_swapped(capsys):
    arguments = [str(CASES / "cal_64.rec"), str(CASES / "test_64.rec")]
    assert main(arguments + ["--cal-amplitude", "0.5766", "--test-amplitude", "0.5348"]) == 0
    first = capsys.readouterr().out
    assert main(arguments + ["--cal-amplitude", "0.5766", "--test-amplitude", "1.0696"]) == 0
    second = capsys.readouterr().out

    assert figure(second, "error_lsb") == pytest.approx(2 * figure(first, "error_lsb"), abs=2e-4)
    assert figure(second, "cal_error_lsb") == figure(first, "cal_error_lsb")


@pytest.mark.parametrize(
    "calibration, fragment",
    [
        ("missing_code.rec", "lacks stage-1 code(s) 15"),
        ("truncated.rec", "line 42: truncated"),
        ("non_integer.rec", "not an integer"),
        ("no_such_file.rec", "No such file"),
    ],
)
def test_failures_exit_non_zero_with_message(calibration, fragment):
    result = run_module(
        CASES / calibration, CASES / "test_64.rec", "--cal-amplitude", "0.5766", "--test-amplitude", "0.5348"
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert fragment in result.stderr


def test_bad_amplitude_fails():
    result = run_module(
        CASES / "cal_64.rec", CASES / "test_64.rec", "--cal-amplitude", "0.5766", "--test-amplitude", "0"
    )
    assert result.returncode == 1
    assert "must be positive" in result.stderr


def test_missing_argument_fails():
    result = run_module(CASES / "cal_64.rec", CASES / "test_64.rec", "--cal-amplitude", "0.5766")
    assert result.returncode != 0
    assert "--test-amplitude" in result.stderr


def test_help():
    result = run_module("--help")
    assert result.returncode == 0
    assert "CAL_RECORD TEST_RECORD" in result.stdout
    assert "corrected_sndr_db = X" in result.stdout
