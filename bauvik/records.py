"""Code records of the three flashes.

A record file is ASCII text. Its first line is the header

    # samples N cycles M

with N the number of samples and M the number of sine cycles in the record,
both positive decimal integers. Exactly N sample lines follow, one per
conversion in time order, each holding three decimal integers separated by
spaces or tabs:

    B1 B2 B3

These are the ones counts of flash 1, flash 2 and flash 3, each in 0..15.
Every sample line ends with a newline (LF or CR LF). Blank lines, comments
after the header and anything after sample N are errors. A file that ends
inside a line is taken as cut short and refused, because a cut line can
still read as three valid counts.

Example, a record of 4 samples holding 1 cycle:

    # samples 4 cycles 1
    8 7 8
    15 9 3
    7 7 7
    0 6 12
"""

import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BITS = 15
CODES = 16

HEADER = re.compile(r"#\s*samples\s+([0-9]+)\s+cycles\s+([0-9]+)\s*")
INTEGER = re.compile(r"[+-]?[0-9]+")
NAMES = ("B1", "B2", "B3")


class RecordError(ValueError):
    pass


def count_columns(b1, b2, b3):
    """Check three columns of ones counts and return them as int64 arrays."""
    columns = []
    for name, values in zip(NAMES, (b1, b2, b3)):
        array = np.asarray(values)
        if array.ndim != 1:
            raise RecordError(f"{name} must be one-dimensional, got shape {array.shape}")
        if array.size == 0:
            raise RecordError("record holds no samples")
        if array.dtype.kind not in "iu":
            raise RecordError(f"{name} values are not integers (dtype {array.dtype})")
        outside = np.flatnonzero((array < 0) | (array > CODES - 1))
        if outside.size:
            raise RecordError(f"{name} = {array[outside[0]]} at sample {outside[0]} is outside 0..15")
        columns.append(array.astype(np.int64))

    lengths = [column.size for column in columns]
    if len(set(lengths)) != 1:
        raise RecordError(f"B1, B2 and B3 differ in length ({', '.join(map(str, lengths))})")
    return columns


@dataclass(frozen=True, eq=False)
class Record:
    cycles: int
    b1: np.ndarray
    b2: np.ndarray
    b3: np.ndarray

    def __post_init__(self):
        if isinstance(self.cycles, bool) or not isinstance(self.cycles, numbers.Integral):
            raise RecordError(f"cycle count {self.cycles!r} is not an integer")
        if self.cycles < 1:
            raise RecordError(f"cycle count {self.cycles} is not positive")
        object.__setattr__(self, "cycles", int(self.cycles))

        columns = count_columns(self.b1, self.b2, self.b3)
        for name, column in zip(("b1", "b2", "b3"), columns):
            column.flags.writeable = False
            object.__setattr__(self, name, column)

    @property
    def samples(self):
        return self.b1.size


# THERMOMETER CODES

def thermometer_count(bits, level=0.5):
    """Count the ones of 15-bit thermometer vectors.

    Bits above `level` count as ones (0/1 integers with the default level,
    or sampled voltages with level at half the supply). The last axis must
    hold the 15 bits, and the result drops it.
    """
    array = np.asarray(bits, dtype=float)
    if array.ndim == 0 or array.shape[-1] != BITS:
        shape = array.shape if array.ndim else "a scalar"
        raise RecordError(f"thermometer vector must have {BITS} bits on its last axis, got {shape}")
    if not np.all(np.isfinite(array)):
        raise RecordError("thermometer bits contain NaN or infinity")
    if not np.isfinite(level):
        raise RecordError(f"threshold level {level!r} is not finite")
    return np.count_nonzero(array > level, axis=-1).astype(np.int64)


def record_from_thermometers(d1, d2, d3, cycles, level=0.5):
    return Record(
        cycles=cycles,
        b1=np.atleast_1d(thermometer_count(d1, level)),
        b2=np.atleast_1d(thermometer_count(d2, level)),
        b3=np.atleast_1d(thermometer_count(d3, level)),
    )


# READER

def parse_record(text, source="<record>"):
    lines = text.split("\n")
    ended = lines[:-1]
    tail = lines[-1]

    if not text:
        raise RecordError(f"{source}, line 1: empty file, missing header '# samples N cycles M'")
    header = lines[0].rstrip("\r")
    match = HEADER.fullmatch(header)
    if match is None:
        if header.startswith("#"):
            raise RecordError(f"{source}, line 1: garbled header {header!r}, expected '# samples N cycles M'")
        raise RecordError(f"{source}, line 1: missing header '# samples N cycles M', found {header!r}")
    if not ended:
        raise RecordError(f"{source}, line 1: header has no line end")
    samples, cycles = int(match.group(1)), int(match.group(2))
    if samples < 1 or cycles < 1:
        raise RecordError(f"{source}, line 1: sample and cycle counts must be positive, got {header!r}")

    columns = np.zeros((3, samples), dtype=np.int64)
    for index in range(samples):
        number = index + 2
        if number > len(ended):
            if number == len(lines) and tail:
                raise RecordError(f"{source}, line {number}: partial line {tail!r} without a line end")
            raise RecordError(
                f"{source}, line {number}: truncated record, header declares {samples} samples "
                f"but the file ends after {index}"
            )
        fields = ended[number - 1].rstrip("\r").split()
        if not fields:
            raise RecordError(f"{source}, line {number}: blank line, expected 3 values (B1 B2 B3)")
        if len(fields) < 3:
            raise RecordError(
                f"{source}, line {number}: partial line, expected 3 values (B1 B2 B3), got {len(fields)}"
            )
        if len(fields) > 3:
            raise RecordError(f"{source}, line {number}: expected 3 values (B1 B2 B3), got {len(fields)}")
        for column, (name, field) in enumerate(zip(NAMES, fields)):
            if INTEGER.fullmatch(field) is None:
                raise RecordError(f"{source}, line {number}: {name} value {field!r} is not an integer")
            value = int(field)
            if not 0 <= value < CODES:
                raise RecordError(f"{source}, line {number}: {name} = {value} is outside 0..15")
            columns[column, index] = value

    if len(ended) > samples + 1 or tail:
        raise RecordError(
            f"{source}, line {samples + 2}: more lines than the {samples} samples the header declares"
        )

    return Record(cycles=cycles, b1=columns[0], b2=columns[1], b3=columns[2])


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not an ASCII text file ({error.reason} at byte {error.start})") from None
    return parse_record(text, source=str(path))


# WRITER

def format_record(record):
    lines = [f"# samples {record.samples} cycles {record.cycles}"]
    lines.extend(f"{b1} {b2} {b3}" for b1, b2, b3 in zip(record.b1, record.b2, record.b3))
    return "\n".join(lines) + "\n"


def write_record(path, record):
    Path(path).write_text(format_record(record), encoding="ascii")
