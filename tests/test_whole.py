import numpy as np
import pytest

import pipeline_model as model
from bauvik.whole import CALIBRATION, TEST, main
from waveforms import VDD, write_table


def plan_codes(g1, g2, stuck_b3=None):
    """Codes for every cycle of the whole bench, the two records placed where its plan puts them."""
    cycles = TEST["first"] + TEST["samples"]
    inputs = np.zeros(cycles)
    for plan in (CALIBRATION, TEST):
        record = model.sine(plan["samples"], plan["cycles"], plan["amplitude"])
        inputs[plan["first"]:plan["first"] + plan["samples"]] = record
    unit_errors, offsets = model.mismatch(5)
    b1, b2, b3 = model.convert(inputs, g1, g2, unit_errors, offsets)
    if stuck_b3 is not None:
        b3 = np.full_like(b3, stuck_b3)
    return list(zip(b1, b2, b3))


def run_main(tmp_path, monkeypatch, capsys, codes):
    write_table(tmp_path / "codes.txt", codes)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = main([str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("g1, g2", [(7.6, 8.3), (8.3, 7.6)])
def test_calibrated_record_is_within_an_lsb(tmp_path, monkeypatch, capsys, g1, g2):
    status, figures = run_main(tmp_path, monkeypatch, capsys, plan_codes(g1, g2))
    assert status == 0
    assert figures["error_lsb"] < 1.0
    assert figures["corrected_sndr_db"] > figures["raw_sndr_db"] + 3
    assert figures["unsteady_bits"] == 0
    assert (tmp_path / "calibration.rec").read_text().startswith("# samples 64 cycles 7")
    assert (tmp_path / "test.rec").read_text().startswith("# samples 64 cycles 31")


def test_stuck_final_flash_fails(tmp_path, monkeypatch, capsys):
    # With B3 constant, a zero table and w2 with c0 = B3 fit exactly, so only the amplitude check stops it.
    write_table(tmp_path / "codes.txt", plan_codes(8.0, 8.0, stuck_b3=7))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "amplitude" in captured.err


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 1
    assert "codes.txt" in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([str(tmp_path)]) == 1


def test_residue_peak_and_flash2_codes_are_printed(tmp_path, monkeypatch, capsys):
    codes = plan_codes(7.6, 8.3)
    residues = np.zeros(len(codes))
    residues[TEST["first"] + 5] = -0.42
    residues[CALIBRATION["first"] + 3] = 0.31
    write_table(tmp_path / "codes.txt", codes, residues=residues)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["a1_peak_mv"]) == pytest.approx(-420.0)
    b2 = [code[1] for code in codes[TEST["first"]:TEST["first"] + TEST["samples"]]]
    assert int(figures["b2_min_test"]) == min(b2)
    assert int(figures["b2_max_test"]) == max(b2)
