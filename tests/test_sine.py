import math

import numpy as np
import pytest

from bauvik.sine import MeasurementError, fit_sine, peak_error_lsb, sfdr_db, sndr_db

SAMPLES = 4096
CYCLES = 1531


def angles(samples=SAMPLES, cycles=CYCLES):
    return 2 * np.pi * cycles * np.arange(samples) / samples


def spur(amplitude, bin_index, samples=SAMPLES):
    return amplitude * np.cos(2 * np.pi * bin_index * np.arange(samples) / samples + 0.4)


# SINE FIT

def test_fit_offset_amplitude_and_phase():
    result = fit_sine(3.0 + 5.0 * np.sin(angles() + 0.7), CYCLES)
    assert result.offset == pytest.approx(3.0, abs=1e-9)
    assert result.amplitude == pytest.approx(5.0, rel=1e-12)
    assert result.phase == pytest.approx(0.7, abs=1e-12)
    assert result.cosine == pytest.approx(5.0 * math.sin(0.7), rel=1e-12)
    assert result.sine == pytest.approx(5.0 * math.cos(0.7), rel=1e-12)


def test_negative_amplitude_is_a_phase_of_pi():
    result = fit_sine(-2.0 * np.sin(angles()), CYCLES)
    assert result.amplitude == pytest.approx(2.0, rel=1e-12)
    assert abs(result.phase) == pytest.approx(math.pi, abs=1e-12)
    assert result.sine == pytest.approx(-2.0, rel=1e-12)


def test_cosine_and_sine_not_swapped():
    result = fit_sine(4.0 * np.cos(angles()) + 1.0 * np.sin(angles()), CYCLES)
    assert result.cosine == pytest.approx(4.0, rel=1e-12)
    assert result.sine == pytest.approx(1.0, rel=1e-12)
    assert result.phase == pytest.approx(math.atan2(4.0, 1.0), abs=1e-12)


def test_fit_uses_the_given_frequency():
    wrong = fit_sine(np.sin(angles(cycles=1529)), CYCLES)
    assert wrong.amplitude < 0.05


# INPUT CHECKS

@pytest.mark.parametrize(
    "samples, cycles, fragment",
    [
        (64, 8, "shares a factor"),
        (64, 0, "outside"),
        (64, 33, "outside"),
        (64, 7.5, "not an integer"),
        (64, True, "not an integer"),
        (7, 3, "at least 8"),
    ],
)
def test_non_coherent_input_fails(samples, cycles, fragment):
    values = np.sin(2 * np.pi * 3 * np.arange(samples) / samples)
    for routine in (fit_sine, sndr_db, sfdr_db):
        with pytest.raises(MeasurementError, match=fragment):
            routine(values, cycles)


def test_nan_fails():
    values = np.sin(angles(64, 7))
    values[10] = np.nan
    for routine in (fit_sine, sndr_db, sfdr_db):
        with pytest.raises(MeasurementError, match="NaN"):
            routine(values, 7)


def test_two_dimensional_input_fails():
    with pytest.raises(MeasurementError, match="one-dimensional"):
        fit_sine(np.zeros((64, 2)), 7)


def test_constant_record_fails():
    for routine in (sndr_db, sfdr_db):
        with pytest.raises(MeasurementError, match="constant"):
            routine(np.full(64, 512.0), 7)


# SNDR

def test_ideal_10_bit_sine():
    # Full-scale sine over 1024 mid-rise levels, 6.02 N + 1.76 dB.
    levels = np.floor(512.0 + 511.999 * np.sin(angles() + 0.1))
    assert levels.min() == 0 and levels.max() == 1023
    assert sndr_db(levels, CYCLES) == pytest.approx(61.96, abs=0.1)


def test_sndr_of_known_noise():
    # Amplitude 1 over rms noise 0.01 gives 10 log10(0.5 / 1e-4) = 36.99 dB.
    values = np.sin(angles()) + np.sqrt(2) * spur(0.01, 1021)
    assert sndr_db(values, CYCLES) == pytest.approx(36.99, abs=0.01)


def test_sndr_does_not_count_offset():
    values = 100.0 + np.sin(angles()) + np.sqrt(2) * spur(0.01, 3)
    assert sndr_db(values, CYCLES) == pytest.approx(36.99, abs=0.01)


def test_sndr_scales_with_noise():
    quiet = sndr_db(np.sin(angles()) + spur(0.01, 1021), CYCLES)
    loud = sndr_db(np.sin(angles()) + spur(0.02, 1021), CYCLES)
    assert quiet - loud == pytest.approx(20 * np.log10(2), abs=1e-6)


def test_sndr_of_pure_sine_is_infinite_or_huge():
    assert sndr_db(np.sin(angles()), CYCLES) > 250.0


# SFDR

def test_sfdr_of_planted_spur():
    values = 7.0 + np.sin(angles()) + spur(10 ** (-70 / 20), 400)
    assert sfdr_db(values, CYCLES) == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("bins", [(400, 900), (900, 400)])
def test_sfdr_picks_largest_spur_in_both_orders(bins):
    values = np.sin(angles()) + spur(10 ** (-60 / 20), bins[0]) + spur(10 ** (-66 / 20), bins[1])
    assert sfdr_db(values, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_spur_at_nyquist():
    nyquist = 1e-3 * (-1.0) ** np.arange(SAMPLES)
    assert sfdr_db(np.sin(angles()) + nyquist, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_spur_next_to_fundamental():
    values = np.sin(angles()) + spur(1e-3, CYCLES + 1)
    assert sfdr_db(values, CYCLES) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_ignores_dc():
    assert sfdr_db(1000.0 + np.sin(angles()) + spur(1e-4, 17), CYCLES) == pytest.approx(80.0, abs=1e-6)


def test_sfdr_of_odd_record():
    samples, cycles = 1023, 101
    values = np.sin(angles(samples, cycles)) + spur(1e-2, 511, samples)
    assert sfdr_db(values, cycles) == pytest.approx(40.0, abs=1e-6)


# PEAK ERROR

def test_peak_error_in_lsb():
    # A 2 unit bump on a 400 unit sine of 0.5 V is 2.5 mV, or 2.1333 LSB of 1.2 V / 1024.
    values = 400.0 * np.sin(angles())
    values[100] += 2.0
    expected = 2.0 * (0.5 / 400.0) / (1.2 / 1024)
    assert peak_error_lsb(values, CYCLES, 0.5) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("signs", [(1.0, -3.0), (-3.0, 1.0)])
def test_peak_error_takes_largest_magnitude(signs):
    values = 400.0 * np.sin(angles())
    values[100] += signs[0]
    values[2000] += signs[1]
    expected = 3.0 * (0.5 / 400.0) / (1.2 / 1024)
    assert peak_error_lsb(values, CYCLES, 0.5) == pytest.approx(expected, rel=2e-3)


def test_peak_error_does_not_depend_on_gain():
    # The same input error read through two output scales gives the same LSB figure.
    volts = 0.5 * np.sin(angles())
    volts[300] += 2e-3
    small = peak_error_lsb(volts * 400.0 / 0.5, CYCLES, 0.5)
    large = peak_error_lsb(volts * 1700.0 / 0.5, CYCLES, 0.5)
    assert small == pytest.approx(large, rel=1e-9)
    assert small == pytest.approx(2e-3 / (1.2 / 1024), rel=5e-3)


def test_peak_error_of_ideal_10_bit_sine_is_half_an_lsb():
    levels = np.floor(512.0 + 511.999 * np.sin(angles() + 0.1)) + 0.5
    error = peak_error_lsb(levels, CYCLES, 0.6 * 511.999 / 512)
    assert error == pytest.approx(0.5, abs=0.02)


def test_stuck_stage_fails():
    values = np.full(SAMPLES, 300.0)
    values[::2] += 1.0
    with pytest.raises(MeasurementError, match="below one output unit"):
        peak_error_lsb(values, CYCLES, 0.5)
    with pytest.raises(MeasurementError, match="constant"):
        peak_error_lsb(np.full(SAMPLES, 300.0), CYCLES, 0.5)


@pytest.mark.parametrize("amplitude", [0.0, -0.5, float("nan")])
def test_bad_input_amplitude_fails(amplitude):
    with pytest.raises(MeasurementError, match="must be positive"):
        peak_error_lsb(400.0 * np.sin(angles()), CYCLES, amplitude)
