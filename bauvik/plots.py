"""Datasheet plots from the records of one whole-bench run.

    python3 -m bauvik.plots RUN_FOLDER OUT_FOLDER

RUN_FOLDER holds calibration.rec and test.rec as the whole bench's post script
writes them. Writes whole_spectrum.png (test record, raw and corrected) and
whole_error.png (corrected test record, sine fit residual in LSB of 1.2 V / 1024).
Needs matplotlib, which the rest of the package does not use.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bauvik.calibration import correct, fit, ideal_coefficients
from bauvik.records import read_record
from bauvik.sine import FULL_SCALE, RESOLUTION, bin_amplitudes, fit_sine, sndr_db
from bauvik.whole import TEST


def spectrum_dbc(values):
    amplitudes = bin_amplitudes(np.asarray(values, dtype=float) - np.mean(values))
    peak = amplitudes.max()
    return 20.0 * np.log10(np.maximum(amplitudes, peak * 1e-6) / peak)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m bauvik.plots", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--test-amplitude", type=float, default=TEST["amplitude"], metavar="VOLTS",
                        help="test input amplitude, V peak differential (default: the whole bench's)")
    parser.add_argument("--label", default="", help="run named in the plot titles")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    calibration = read_record(options.run / "calibration.rec")
    test = read_record(options.run / "test.rec")
    coefficients = fit(calibration)
    corrected = correct(test, coefficients)
    raw = correct(test, ideal_coefficients())
    options.out.mkdir(parents=True, exist_ok=True)

    # SPECTRUM
    bins = np.arange(test.samples // 2 + 1)
    frequency = bins / test.samples * 10.0  # MHz at 10 MS/s
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for values, colour, name, shift in ((raw, "0.6", "raw", -0.03), (corrected, "C0", "corrected", 0.03)):
        level = spectrum_dbc(values)
        axes.vlines(frequency + shift, -120, level, color=colour, lw=1.2)
        axes.plot(frequency + shift, level, "o", ms=3, color=colour,
                  label=f"{name}, {sndr_db(values, test.cycles):.1f} dB SNDR")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-100, 5)
    axes.set_title(f"Test record, 64 samples, -1 dBFS {options.label}".strip(), fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out / "whole_spectrum.png")
    plt.close(figure)

    # ERROR
    result = fit_sine(corrected, test.cycles)
    lsb = result.residual * (options.test_amplitude / result.amplitude) / (FULL_SCALE / 2**RESOLUTION)
    figure, axes = plt.subplots(figsize=(6, 2.6), dpi=100)
    axes.stem(np.arange(test.samples), lsb, basefmt=" ")
    axes.set_xlabel("sample")
    axes.set_ylabel("error (LSB)")
    axes.set_title(f"Corrected test record, sine fit residual {options.label}".strip(), fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.out / "whole_error.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
