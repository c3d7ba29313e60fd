from pathlib import Path

import numpy as np
import pytest
from pipeline_model import convert, mismatch, sine, true_coefficients

from bauvik.calibration import CalibrationError, Coefficients, correct, fit, ideal_coefficients
from bauvik.records import Record, RecordError, read_record
from bauvik.sine import sndr_db

CASES = Path(__file__).parent / "cases"
SAMPLES = 4096
CYCLES = 1531
AMPLITUDE = 0.576  # V peak, -0.35 dBFS
GAINS = [(7.6, 8.3), (8.3, 7.6)]


def planted(seed):
    # Flash-3 offsets would change the unit that the table is counted in, so flash 3 stays ideal.
    unit_errors, offsets = mismatch(seed)
    offsets[2] = 0.0
    return unit_errors, offsets


def model_record(g1, g2, seed, samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    unit_errors, offsets = planted(seed)
    codes = convert(sine(samples, cycles, amplitude), g1, g2, unit_errors, offsets)
    return Record(cycles, *codes)


def stacked(lut, w2):
    return np.append(lut[1:], w2)


# KNOWN COEFFICIENTS

def test_planted_errors_are_visible():
    unit_errors, offsets = planted(0)
    lut, _ = true_coefficients(7.6, 8.3, unit_errors)
    ideal = 7.6 * 8.3 * np.arange(16)
    assert np.max(np.abs(lut[1:] / ideal[1:] - 1)) > 2e-3
    assert 0.5e-3 < np.max(np.abs(offsets[:2])) < 15e-3


@pytest.mark.parametrize("g1, g2", GAINS)
@pytest.mark.parametrize("seed", [0, 1])
def test_fit_recovers_table_and_w2(g1, g2, seed):
    unit_errors, _ = planted(seed)
    lut, w2 = true_coefficients(g1, g2, unit_errors)
    result = fit(model_record(g1, g2, seed))

    fitted = stacked(result.lut, result.w2)
    truth = stacked(lut, w2)
    scale = float(fitted @ truth / (truth @ truth))

    assert result.lut[0] == 0.0
    assert np.max(np.abs(fitted / scale / truth - 1)) < 1e-3
    assert abs(scale - 1) < 0.02


@pytest.mark.xfail(strict=True, reason="common scale against the B3 unit is biased by up to about 1%")
@pytest.mark.parametrize("g1, g2", GAINS)
def test_fit_recovers_absolute_scale(g1, g2):
    unit_errors, _ = planted(0)
    lut, w2 = true_coefficients(g1, g2, unit_errors)
    result = fit(model_record(g1, g2, 0))
    assert np.max(np.abs(stacked(result.lut, result.w2) / stacked(lut, w2) - 1)) < 1e-3


@pytest.mark.parametrize("g1, g2", GAINS)
def test_fitted_correction_matches_true_one(g1, g2):
    unit_errors, _ = planted(0)
    lut, w2 = true_coefficients(g1, g2, unit_errors)
    record = model_record(g1, g2, 0)

    fitted = sndr_db(correct(record, fit(record)), CYCLES)
    true = sndr_db(correct(record, Coefficients(lut=lut, w2=w2)), CYCLES)
    raw = sndr_db(correct(record, ideal_coefficients()), CYCLES)

    assert fitted == pytest.approx(true, abs=0.1)
    assert fitted > 61.0
    assert raw < fitted - 5.0


def test_ideal_converter_fits_ideal_weights():
    record = Record(CYCLES, *convert(sine(SAMPLES, CYCLES, AMPLITUDE), 8.0, 8.0))
    result = fit(record)
    ideal = ideal_coefficients()
    scale = result.w2 / 8.0
    assert np.max(np.abs(result.lut[1:] / scale / ideal.lut[1:] - 1)) < 1e-3
    assert abs(scale - 1) < 0.02


def test_fit_returns_the_calibration_sine():
    g1, g2 = 7.6, 8.3
    result = fit(model_record(g1, g2, 0))
    amplitude = AMPLITUDE * g1 * g2 / 0.075
    assert np.hypot(result.cosine, result.sine) == pytest.approx(amplitude * result.w2 / g2, rel=1e-3)
    assert np.arctan2(result.cosine, result.sine) == pytest.approx(0.3, abs=1e-3)


def test_short_record_fits():
    record = read_record(CASES / "cal_64.rec")
    result = fit(record)
    assert result.w2 == pytest.approx(8.3, rel=0.03)
    assert np.all(np.diff(result.lut) > 0)


# CORRECTION

def test_correct_ideal_weights():
    y = correct(([0, 1, 15], [0, 2, 15], [3, 4, 15]), ideal_coefficients())
    assert list(y) == [3.0, 64.0 + 16.0 + 4.0, 960.0 + 120.0 + 15.0]


def test_correct_uses_table_and_w2():
    lut = np.arange(16) * 10.0
    lut[5] = 47.0
    coefficients = Coefficients(lut=lut, w2=2.5)
    y = correct(([5, 6], [4, 4], [1, 0]), coefficients)
    assert list(y) == [47.0 + 10.0 + 1.0, 60.0 + 10.0 + 0.0]


def test_correct_refuses_bad_codes():
    with pytest.raises(RecordError, match="B1 = 16"):
        correct(([16], [0], [0]), ideal_coefficients())
    with pytest.raises(RecordError, match="B3 values are not integers"):
        correct(([1], [0], [0.5]), ideal_coefficients())
    with pytest.raises(RecordError, match="three arrays"):
        correct([[1], [0]], ideal_coefficients())


def test_coefficients_refuse_bad_table():
    with pytest.raises(CalibrationError, match="16 entries"):
        Coefficients(lut=np.arange(15.0), w2=8.0)
    with pytest.raises(CalibrationError, match="LUT\\[0\\] must be 0"):
        Coefficients(lut=np.arange(16.0) + 1, w2=8.0)
    with pytest.raises(CalibrationError, match="not finite"):
        Coefficients(lut=np.arange(16.0), w2=float("nan"))


# REFUSED RECORDS

def test_missing_stage_1_code_fails():
    record = read_record(CASES / "missing_code.rec")
    with pytest.raises(CalibrationError, match=r"lacks stage-1 code\(s\) 15,"):
        fit(record)


def test_two_missing_codes_are_named():
    record = model_record(7.6, 8.3, 0, amplitude=0.5)
    assert set(np.unique(record.b1)) == set(range(1, 15))
    with pytest.raises(CalibrationError, match=r"code\(s\) 0, 15,"):
        fit(record)


def test_truncated_record_fails():
    with pytest.raises(RecordError, match="line 42: truncated"):
        fit(read_record(CASES / "truncated.rec"))


def test_non_integer_record_fails():
    with pytest.raises(RecordError, match="line 10: B2 value '3.5' is not an integer"):
        fit(read_record(CASES / "non_integer.rec"))
    with pytest.raises(RecordError, match="not integers"):
        fit(Record(7, np.arange(64) % 16, np.full(64, 7.5), np.zeros(64, dtype=int)))


def test_non_coherent_record_fails():
    record = read_record(CASES / "cal_64.rec")
    with pytest.raises(CalibrationError, match="shares a factor"):
        fit(Record(8, record.b1, record.b2, record.b3))


def test_singular_system_fails():
    # B2 tied to B1 leaves w2 and the table indistinguishable.
    b1 = np.arange(64) % 16
    with pytest.raises(CalibrationError, match="singular"):
        fit(Record(7, b1, b1 // 2, (np.arange(64) * 5) % 16))


def test_fit_needs_a_record():
    with pytest.raises(CalibrationError, match="expected a Record"):
        fit((np.arange(64) % 16, np.zeros(64, dtype=int), np.zeros(64, dtype=int)))
