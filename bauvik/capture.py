"""Latched flash codes read from a transient's waveform table.

The table is ngspice's `wrdata` output with `wr_singlescale` and `wr_vecnames` set: a header line
of names (time first) and one row of numbers per time point. Bits are the latched comparator
outputs d1_0..d1_14, d2_*, d3_*, written as v(d1_0) and so on.
"""

import math

import numpy as np

PERIOD = 100e-9
SAMPLE_INSTANT = 48e-9  # p1e falls, cycle n samples at SAMPLE_INSTANT + n * PERIOD
FLASHES = ("d1", "d2", "d3")
BITS = 15

STAGE2_INSTANT = 50e-9  # after the sampling instant, p2e falls and stage 2 samples A1

# (early check, capture, late check) after the sampling instant, inside each flash's valid window
WINDOWS = {
    "d1": (4e-9, 50e-9, 98e-9),
    "d2": (54e-9, 100e-9, 148e-9),
    "d3": (104e-9, 150e-9, 198e-9),
}


class CaptureError(ValueError):
    pass


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise CaptureError(f"{path}: first line is not a wrdata header starting with 'time'")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise CaptureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise CaptureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise CaptureError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: NaN or infinite value in the table")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def _index_at(time, instant):
    index = int(np.argmin(np.abs(time - instant)))
    if abs(time[index] - instant) > 1e-12 + 1e-6 * abs(instant):
        raise CaptureError(f"no table point at {instant * 1e9:.3f} ns (nearest {time[index] * 1e9:.3f} ns)")
    return index


def _bit_column(table, flash, bit):
    for name in (f"v({flash}_{bit})", f"{flash}_{bit}"):
        if name in table:
            return table[name]
    raise CaptureError(f"column {flash}_{bit} missing from the table")


def _level(value, vdd, where):
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    raise CaptureError(f"{where}: {value:.3f} V is neither a 0 nor a 1 at vdd = {vdd} V")


def capture(table, vdd, first, count):
    """Codes of samples first .. first + count - 1 as ones counts B1, B2, B3, and the number of
    bits that were not steady over their valid window."""
    if count < 1 or first < 0:
        raise CaptureError("a record needs at least one sample and a non-negative first index")
    if not (vdd > 0 and math.isfinite(vdd)):
        raise CaptureError(f"bad supply {vdd!r}")
    time = table.get("time")
    if time is None:
        raise CaptureError("table has no time column")
    counts = np.zeros((count, len(FLASHES)), dtype=int)
    unsteady = 0
    for column, flash in enumerate(FLASHES):
        early, middle, late = WINDOWS[flash]
        for bit in range(BITS):
            wave = _bit_column(table, flash, bit)
            for row in range(count):
                instant = SAMPLE_INSTANT + (first + row) * PERIOD
                where = f"{flash}_{bit} of sample {first + row}"
                value = _level(wave[_index_at(time, instant + middle)], vdd, where)
                counts[row, column] += value
                for edge in (early, late):
                    try:
                        other = _level(wave[_index_at(time, instant + edge)], vdd, where)
                    except CaptureError:
                        other = None
                    if other != value:
                        unsteady += 1
    return counts, unsteady


def residue_peak(table, first, count, column="a1d"):
    """Largest magnitude of A1's differential output where stage 2 samples it, over samples
    first .. first + count - 1, with its sign."""
    if count < 1 or first < 0:
        raise CaptureError("a record needs at least one sample and a non-negative first index")
    time = table.get("time")
    wave = table.get(column)
    if time is None or wave is None:
        raise CaptureError(f"table lacks the column {'time' if time is None else column}")
    values = np.array([wave[_index_at(time, SAMPLE_INSTANT + (first + row) * PERIOD + STAGE2_INSTANT)]
                       for row in range(count)])
    return float(values[np.argmax(np.abs(values))])
