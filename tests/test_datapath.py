import subprocess

import pytest

from bauvik import datapath
from bauvik.datapath import Case, DatapathError

GOOD_LOG = """\
datapath_tb: case ideal
compared = 4096
mismatches = 3
reset_errors = 0
unknown_outputs = 2
code_min = 144
code_max = 4236
bubbles = 0
clipped = 7
saturated_low = 0
saturated_high = 1
/work/main/tests/datapath/datapath_tb.sv:210: $finish called at 409773000 (1ps)
"""


def test_known_good_log_is_read():
    values = datapath.parse_log(GOOD_LOG)
    assert values["compared"] == 4096
    assert values["mismatches"] == 3
    assert values["unknown_outputs"] == 2
    assert values["clipped"] == 7 and values["saturated_high"] == 1


def test_missing_count_fails():
    log = GOOD_LOG.replace("mismatches = 3\n", "")
    with pytest.raises(DatapathError, match="did not print mismatches"):
        datapath.parse_log(log)


@pytest.mark.parametrize("value", ["x", "1.5", "-3", "", "3 4"])
def test_garbled_count_fails(value):
    log = GOOD_LOG.replace("unknown_outputs = 2", f"unknown_outputs = {value}")
    with pytest.raises(DatapathError, match="unknown_outputs"):
        datapath.parse_log(log)


def test_count_printed_twice_fails():
    with pytest.raises(DatapathError, match="printed twice"):
        datapath.parse_log(GOOD_LOG + "mismatches = 0\n")


def test_ideal_coefficients_in_q12_6():
    lut, w2 = datapath.ideal_coefficients(8, 8)
    assert lut[0] == 4096 and lut[14] == 15 * 4096 and w2 == 512
    lut, w2 = datapath.ideal_coefficients(8.5, 8.5)
    assert lut[0] == 4624 and lut[14] == 69360 and w2 == 544


def test_reset_loses_the_samples_it_overlaps():
    # Edges at 19823 .. 20323 ns fall within 250 ns before or inside a reset from 20037 to 20347 ns
    case = Case("reset", "p", (0,) * 15, 0, samples=512, reset_at=20037.0, reset_for=310.0)
    assert case.lost() == 6
    assert Case("plain", "p", (0,) * 15, 0).lost() == 0


def test_case_that_compared_too_few_or_reached_nothing_fails():
    case = Case("over_range", "p", (0,) * 15, 0, samples=100, needs=("clipped",))
    values = datapath.parse_log(GOOD_LOG.replace("compared = 4096", "compared = 100"))
    datapath.check_case(case, values)
    with pytest.raises(DatapathError, match="compared 99 samples, expected 100"):
        datapath.check_case(case, dict(values, compared=99))
    with pytest.raises(DatapathError, match="no sample reached clipped"):
        datapath.check_case(case, dict(values, clipped=0))


def test_coefficients_outside_q12_6_fail():
    case = Case("wide", "p", (131072,) + (0,) * 14, 0)
    with pytest.raises(DatapathError, match="does not fit"):
        datapath.coefficient_text(case)


def test_failed_compile_exits_non_zero(tmp_path, monkeypatch, capsys):
    def failing(arguments, **options):
        return subprocess.CompletedProcess(arguments, 2, stdout="", stderr="syntax error")

    monkeypatch.setattr(datapath.subprocess, "run", failing)
    assert datapath.main([str(tmp_path)]) == 1
    assert "mismatches =" not in capsys.readouterr().out


def test_bench_log_without_counts_exits_non_zero(tmp_path, monkeypatch, capsys):
    def silent(arguments, **options):
        return subprocess.CompletedProcess(arguments, 0, stdout="datapath_tb: case ideal\n", stderr="")

    monkeypatch.setattr(datapath.subprocess, "run", silent)
    assert datapath.main([str(tmp_path)]) == 1
    assert "mismatches =" not in capsys.readouterr().out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert datapath.main([]) != 0
