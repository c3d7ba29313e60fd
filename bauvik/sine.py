import math
import numbers
from dataclasses import dataclass

import numpy as np

MINIMUM_SAMPLES = 8
FULL_SCALE = 1.2  # V peak to peak, differential
RESOLUTION = 10


class MeasurementError(ValueError):
    pass


# INPUT CHECKS

def check_coherent(samples, cycles):
    if samples < MINIMUM_SAMPLES:
        raise MeasurementError(f"record has {samples} samples, at least {MINIMUM_SAMPLES} are needed")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise MeasurementError(f"cycle count {cycles!r} is not an integer, the record is not coherent")
    if not 0 < cycles < samples / 2:
        largest = (samples - 1) // 2
        raise MeasurementError(f"cycle count {cycles} is outside 1..{largest} for {samples} samples")
    if math.gcd(int(cycles), samples) != 1:
        raise MeasurementError(
            f"cycle count {cycles} shares a factor with {samples} samples, so codes repeat within the record"
        )


def sample_values(values, cycles):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"record must be one-dimensional, got shape {array.shape}")
    check_coherent(array.size, cycles)
    if not np.all(np.isfinite(array)):
        raise MeasurementError("record contains NaN or infinity")
    return array


def phase_angles(samples, cycles):
    return 2.0 * np.pi * ((cycles * np.arange(samples)) % samples) / samples


# SINE FIT

@dataclass(frozen=True, eq=False)
class SineFit:
    """Three-parameter fit, values = offset + cosine cos(theta) + sine sin(theta).

    theta is 2 pi cycles k / samples for sample k, so the phase is taken at
    the first sample and the fitted wave is offset + amplitude sin(theta + phase).
    """

    cycles: int
    offset: float
    cosine: float
    sine: float
    residual: np.ndarray

    @property
    def amplitude(self):
        return math.hypot(self.cosine, self.sine)

    @property
    def phase(self):
        return math.atan2(self.cosine, self.sine)


def fit_sine(values, cycles):
    array = sample_values(values, cycles)
    theta = phase_angles(array.size, cycles)
    design = np.column_stack([np.ones(array.size), np.cos(theta), np.sin(theta)])
    solution, _, rank, _ = np.linalg.lstsq(design, array, rcond=None)
    if rank < 3:
        raise MeasurementError(f"sine fit is singular (rank {rank} of 3)")
    residual = array - design @ solution
    return SineFit(
        cycles=int(cycles),
        offset=float(solution[0]),
        cosine=float(solution[1]),
        sine=float(solution[2]),
        residual=residual,
    )


def check_varies(array):
    if np.ptp(array) == 0:
        raise MeasurementError(f"record is constant at {array[0]:g}, there is no sine to measure")


# FIGURES

def sndr_db(values, cycles):
    """Fitted sine power over the mean square of the fit residual."""
    array = sample_values(values, cycles)
    check_varies(array)
    result = fit_sine(array, cycles)
    noise = float(np.mean(result.residual**2))
    if noise == 0.0:
        return math.inf
    return 10.0 * math.log10(result.amplitude**2 / 2.0 / noise)


def bin_amplitudes(array):
    spectrum = np.abs(np.fft.rfft(array)) * 2.0 / array.size
    spectrum[0] /= 2.0
    if array.size % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def sfdr_db(values, cycles):
    """Fundamental over the largest other bin above DC, in dBc, from an unwindowed FFT."""
    array = sample_values(values, cycles)
    check_varies(array)
    amplitudes = bin_amplitudes(array)
    fundamental = amplitudes[cycles]
    others = np.delete(amplitudes, [0, cycles])
    spur = float(others.max())
    if fundamental <= 0.0:
        raise MeasurementError("fundamental bin is empty")
    if spur == 0.0:
        return math.inf
    return 20.0 * math.log10(fundamental / spur)


def peak_error_lsb(values, cycles, amplitude, full_scale=FULL_SCALE, bits=RESOLUTION):
    """Peak sine fit residual in LSB of an ideal converter of `bits` bits.

    The record is in output units of any size. The known input amplitude
    (V peak) over the fitted amplitude gives volts per unit, and the LSB is
    full_scale / 2**bits, so the result does not depend on the stage gains.
    """
    if not (math.isfinite(amplitude) and amplitude > 0.0):
        raise MeasurementError(f"input amplitude {amplitude!r} V must be positive")
    array = sample_values(values, cycles)
    check_varies(array)
    result = fit_sine(array, cycles)

    # A stuck stage leaves a tiny fitted sine whose small residual would
    # scale to a small error, so a sine under one output unit is refused.
    if result.amplitude < 1.0:
        raise MeasurementError(f"fitted amplitude {result.amplitude:.3g} is below one output unit")

    volts_per_unit = amplitude / result.amplitude
    lsb = full_scale / 2**bits
    return float(np.max(np.abs(result.residual))) * volts_per_unit / lsb
