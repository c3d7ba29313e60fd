from pathlib import Path

import numpy as np
import pytest

from bauvik.records import (
    Record,
    RecordError,
    format_record,
    parse_record,
    read_record,
    record_from_thermometers,
    thermometer_count,
    write_record,
)

CASES = Path(__file__).parent / "cases"


# READER

def test_reads_record():
    record = read_record(CASES / "cal_64.rec")
    assert record.samples == 64
    assert record.cycles == 7
    assert (record.b1[0], record.b2[0], record.b3[0]) == (10, 6, 6)
    assert (record.b1[2], record.b2[2], record.b3[2]) == (15, 9, 4)
    assert record.b1.dtype == np.int64


def test_round_trip(tmp_path):
    record = Record(
        cycles=3, b1=[0, 15, 7, 8, 1, 2, 3, 4], b2=[1, 2, 3, 4, 5, 6, 7, 8], b3=[15, 0, 1, 2, 3, 4, 5, 6]
    )
    path = tmp_path / "round.rec"
    write_record(path, record)
    copy = read_record(path)
    assert copy.cycles == 3
    assert np.array_equal(copy.b1, record.b1)
    assert np.array_equal(copy.b2, record.b2)
    assert np.array_equal(copy.b3, record.b3)


def test_crlf_line_ends():
    record = parse_record("# samples 2 cycles 1\r\n1 2 3\r\n4 5 6\r\n")
    assert list(record.b3) == [3, 6]


@pytest.mark.parametrize(
    "name, fragments",
    [
        ("truncated.rec", ["line 42", "truncated", "64 samples", "after 40"]),
        ("non_integer.rec", ["line 10", "'3.5'", "not an integer"]),
        ("partial_line.rec", ["line 21", "partial line", "got 2"]),
        ("no_line_end.rec", ["line 65", "partial line", "without a line end"]),
        ("out_of_range.rec", ["line 6", "B1 = 16", "outside 0..15"]),
        ("missing_header.rec", ["line 1", "missing header"]),
        ("garbled_header.rec", ["line 1", "garbled header"]),
        ("extra_sample.rec", ["line 66", "more lines than the 64 samples"]),
    ],
)
def test_faulty_files_fail(name, fragments):
    with pytest.raises(RecordError) as caught:
        read_record(CASES / name)
    message = str(caught.value)
    assert name in message
    for fragment in fragments:
        assert fragment in message


@pytest.mark.parametrize(
    "text, fragment",
    [
        ("", "empty file"),
        ("# samples 0 cycles 1\n", "must be positive"),
        ("# samples 2 cycles 1", "no line end"),
        ("# samples 2 cycles 1\n1 2 3\n\n", "line 3: blank line"),
        ("# samples 1 cycles 1\n1 2 3 4\n", "got 4"),
        ("# samples 1 cycles 1\n1 -2 3\n", "B2 = -2"),
        ("# samples 1 cycles 1\n1 2 0x3\n", "B3 value '0x3'"),
        ("# samples 1 cycles 1\n1 2 1_0\n", "B3 value '1_0'"),
        ("# samples 2 cycles 1\n1 2 3\n", "line 3: truncated"),
    ],
)
def test_garbled_text_fails(text, fragment):
    with pytest.raises(RecordError, match=fragment):
        parse_record(text)


def test_record_rejects_bad_arrays():
    with pytest.raises(RecordError, match="B2 values are not integers"):
        Record(cycles=1, b1=[1, 2], b2=[1.0, 2.5], b3=[1, 2])
    with pytest.raises(RecordError, match="differ in length"):
        Record(cycles=1, b1=[1, 2], b2=[1, 2], b3=[1])
    with pytest.raises(RecordError, match="B3 = 16 at sample 1"):
        Record(cycles=1, b1=[1, 2], b2=[1, 2], b3=[1, 16])
    with pytest.raises(RecordError, match="cycle count 2.5"):
        Record(cycles=2.5, b1=[1], b2=[1], b3=[1])
    with pytest.raises(RecordError, match="no samples"):
        Record(cycles=1, b1=[], b2=[], b3=[])


def test_format_has_header_and_one_line_per_sample():
    record = Record(cycles=1, b1=[0, 15], b2=[7, 8], b3=[3, 12])
    assert format_record(record) == "# samples 2 cycles 1\n0 7 3\n15 8 12\n"


# THERMOMETER CODES

def test_counts_ones():
    bits = np.zeros((3, 15), dtype=int)
    bits[1, :4] = 1
    bits[2, :] = 1
    assert list(thermometer_count(bits)) == [0, 4, 15]


def test_bubble_costs_one_code():
    bits = [1, 1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert thermometer_count(bits) == 6


def test_voltage_levels_against_threshold():
    # Bits at 0.86 V and 0.84 V sit either side of a 0.85 V threshold.
    low_first = [0.84] * 7 + [0.86] * 8
    high_first = [0.86] * 7 + [0.84] * 8
    assert thermometer_count(low_first, level=0.85) == 8
    assert thermometer_count(high_first, level=0.85) == 7
    assert thermometer_count([1.7] * 15, level=0.85) == 15
    assert thermometer_count([0.0] * 15, level=0.85) == 0


def test_threshold_is_strict():
    assert thermometer_count([0.5] * 15) == 0


@pytest.mark.parametrize(
    "bits, fragment",
    [
        ([1] * 14, "15 bits"),
        ([[1] * 16], "15 bits"),
        (1, "15 bits"),
        ([1] * 14 + [float("nan")], "NaN"),
    ],
)
def test_bad_thermometer_fails(bits, fragment):
    with pytest.raises(RecordError, match=fragment):
        thermometer_count(bits)


def test_record_from_thermometers():
    d1 = np.array([[1] * 3 + [0] * 12, [1] * 15])
    d2 = np.array([[0] * 15, [1] * 8 + [0] * 7])
    d3 = np.array([[1] * 10 + [0] * 5, [1] * 2 + [0] * 13])
    record = record_from_thermometers(d1 * 1.8, d2 * 1.8, d3 * 1.8, cycles=1, level=0.9)
    assert list(record.b1) == [3, 15]
    assert list(record.b2) == [0, 8]
    assert list(record.b3) == [10, 2]
