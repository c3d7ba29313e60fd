from dataclasses import dataclass

import numpy as np

from bauvik.records import CODES, Record, RecordError, count_columns
from bauvik.sine import MeasurementError, check_coherent, phase_angles

UNKNOWNS = (CODES - 1) + 1 + 3  # LUT[1..15], w2, c0 c1 c2


class CalibrationError(ValueError):
    pass


@dataclass(frozen=True, eq=False)
class Coefficients:
    """Correction in flash-3 LSB, y = lut[B1] + w2 B2 + B3, with lut[0] = 0.

    offset, cosine and sine are the fitted calibration sine (c0, c1, c2) and
    play no part in the correction.
    """

    lut: np.ndarray
    w2: float
    offset: float = 0.0
    cosine: float = 0.0
    sine: float = 0.0

    def __post_init__(self):
        lut = np.array(self.lut, dtype=float)
        if lut.shape != (CODES,):
            raise CalibrationError(f"table must have {CODES} entries, got shape {lut.shape}")
        if lut[0] != 0.0:
            raise CalibrationError(f"LUT[0] must be 0, got {lut[0]:g}")
        if not (np.all(np.isfinite(lut)) and np.isfinite(self.w2)):
            raise CalibrationError("table or w2 is not finite")
        lut.flags.writeable = False
        object.__setattr__(self, "lut", lut)
        object.__setattr__(self, "w2", float(self.w2))


def ideal_coefficients():
    return Coefficients(lut=64.0 * np.arange(CODES), w2=8.0)


# FIT

def fit(record):
    """Fit the stage-1 table, w2 and the sine to one coherent calibration record.

    The unknowns are solved together by linear least squares, following
    the lookup-table model of "High Speed Data Converter Circuits in Si-Ge",
    sections 4.1.1 and 4.1.2. The fixed unit weight of B3 sets the scale, and
    LUT[0] = 0 takes the offset that the table and c0 would otherwise share.

    The table and w2 come out right relative to each other, but their common
    scale against the B3 unit can be off by up to about 1%. Flash-3
    quantization repeats identically in every stage-2 segment, so it biases
    the fine slope and no record length removes it. A common scale is a gain
    and does not affect the corrected linearity.
    """
    if not isinstance(record, Record):
        raise CalibrationError(f"expected a Record, got {type(record).__name__}")
    try:
        check_coherent(record.samples, record.cycles)
    except MeasurementError as error:
        raise CalibrationError(str(error)) from None

    missing = sorted(set(range(CODES)) - set(np.unique(record.b1).tolist()))
    if missing:
        codes = ", ".join(map(str, missing))
        raise CalibrationError(
            f"calibration record lacks stage-1 code(s) {codes}, every B1 code 0..15 must appear"
        )

    # SYSTEM
    # lut[B1] + w2 B2 - c0 - c1 cos - c2 sin = -B3
    theta = phase_angles(record.samples, record.cycles)
    design = np.zeros((record.samples, UNKNOWNS))
    rows = np.flatnonzero(record.b1 > 0)
    design[rows, record.b1[rows] - 1] = 1.0
    design[:, CODES - 1] = record.b2
    design[:, CODES] = -1.0
    design[:, CODES + 1] = -np.cos(theta)
    design[:, CODES + 2] = -np.sin(theta)
    target = -record.b3.astype(float)

    # SOLVE
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < UNKNOWNS:
        raise CalibrationError(
            f"calibration system is singular (rank {rank} of {UNKNOWNS}), "
            "B2 must vary within the stage-1 codes"
        )

    return Coefficients(
        lut=np.concatenate([[0.0], solution[: CODES - 1]]),
        w2=solution[CODES - 1],
        offset=solution[CODES],
        cosine=solution[CODES + 1],
        sine=solution[CODES + 2],
    )


# CORRECTION

def correct(codes, coefficients):
    """Corrected output in flash-3 LSB for a Record or a (B1, B2, B3) triple of arrays."""
    if isinstance(codes, Record):
        b1, b2, b3 = codes.b1, codes.b2, codes.b3
    else:
        try:
            b1, b2, b3 = codes
        except (TypeError, ValueError):
            raise RecordError("codes must be a Record or three arrays (B1, B2, B3)") from None
        b1, b2, b3 = count_columns(b1, b2, b3)
    return coefficients.lut[b1] + coefficients.w2 * b2 + b3
