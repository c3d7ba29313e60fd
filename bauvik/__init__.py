from bauvik.calibration import CalibrationError, Coefficients, correct, fit, ideal_coefficients
from bauvik.records import Record, RecordError, read_record, thermometer_count, write_record
from bauvik.sine import MeasurementError, SineFit, fit_sine, peak_error_lsb, sfdr_db, sndr_db

__all__ = [
    "CalibrationError",
    "Coefficients",
    "MeasurementError",
    "Record",
    "RecordError",
    "SineFit",
    "correct",
    "fit",
    "fit_sine",
    "ideal_coefficients",
    "peak_error_lsb",
    "read_record",
    "sfdr_db",
    "sndr_db",
    "thermometer_count",
    "write_record",
]
