import pytest

from bauvik.capture import CaptureError, capture, read_table, residue_peak
from waveforms import VDD, write_table

CODES = [(3, 12, 7), (15, 0, 1), (0, 15, 14), (8, 7, 0)]


def test_codes_come_back(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    counts, unsteady = capture(read_table(tmp_path / "codes.txt"), VDD, 0, len(CODES))
    assert counts.tolist() == [list(code) for code in CODES]
    assert unsteady == 0


def test_record_offset_selects_later_samples(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    counts, _ = capture(read_table(tmp_path / "codes.txt"), VDD, 2, 2)
    assert counts.tolist() == [list(code) for code in CODES[2:]]


def test_bit_changing_inside_its_window_is_counted(tmp_path):
    write_table(tmp_path / "codes.txt", CODES, late_flip=("d2", 4, 1))
    counts, unsteady = capture(read_table(tmp_path / "codes.txt"), VDD, 0, len(CODES))
    assert counts.tolist() == [list(code) for code in CODES]
    assert unsteady == 1


def test_half_level_bit_fails(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    table = read_table(tmp_path / "codes.txt")
    index = int(round((48e-9 + 50e-9) / 2e-9))
    table["v(d1_0)"][index] = 0.9
    with pytest.raises(CaptureError, match="neither a 0 nor a 1"):
        capture(table, VDD, 0, 1)


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    table = read_table(tmp_path / "codes.txt")
    del table["v(d3_14)"]
    with pytest.raises(CaptureError, match="d3_14 missing"):
        capture(table, VDD, 0, 1)


def test_record_past_the_table_fails(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    with pytest.raises(CaptureError, match="no table point"):
        capture(read_table(tmp_path / "codes.txt"), VDD, 0, len(CODES) + 5)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, CODES)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError, match="not a number"):
        read_table(path)


def test_short_row_and_missing_header_fail(tmp_path):
    path = tmp_path / "codes.txt"
    write_table(path, CODES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(CaptureError, match="fields"):
        read_table(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(CaptureError, match="header"):
        read_table(path)


# RESIDUE PEAK
@pytest.mark.parametrize("residues, peak", [
    ([0.1, -0.3, 0.25, 0.0], -0.3),
    ([-0.1, 0.3, -0.25, 0.0], 0.3),
])
def test_residue_peak_keeps_sign_of_largest(tmp_path, residues, peak):
    write_table(tmp_path / "codes.txt", CODES, residues=residues)
    assert residue_peak(read_table(tmp_path / "codes.txt"), 0, len(CODES)) == pytest.approx(peak)


def test_residue_peak_reads_stage_two_instant_of_each_sample(tmp_path):
    # Sample 1 holds the largest value, so a record from sample 2 must not see it
    write_table(tmp_path / "codes.txt", CODES, residues=[0.1, 0.5, -0.2, 0.15])
    assert residue_peak(read_table(tmp_path / "codes.txt"), 2, 2) == pytest.approx(-0.2)


def test_residue_peak_without_column_fails(tmp_path):
    write_table(tmp_path / "codes.txt", CODES)
    table = read_table(tmp_path / "codes.txt")
    del table["a1d"]
    with pytest.raises(CaptureError, match="a1d"):
        residue_peak(table, 0, 1)
