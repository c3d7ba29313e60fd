"""Segment lengths of flash 1's pre-distorted ladder from measured threshold errors.

    python3 -m bauvik.ladder "l1 ... l8" RUN_LOG [RUN_LOG ...]

Each RUN_LOG is the run.log of one corner of the model's flash-1 block run
(bench model_flash1), which prints flash1_thresholdK_mv for K = 1..15 and
span_mv, or of an older flash bench that printed the errors themselves as
flash1_comparatorK_mv. The present lengths l1..l8 are those of
ladder16's segments k and 17 - k in cells/flash4.spice. The script takes, for
each comparator, the error midway between the corners, keeps its part that is
antisymmetric about mid-scale, and moves each tap outward by half of it, so
that the static threshold tap_k - tap_(16-k) leads the pull. It prints the
next lengths on the 5 nm grid, with the shortest segment at 0.5 um.
"""

import re
import sys

import numpy as np

# res_high_po at w 5.73 um, tt, 27 C (ngspice .op of the kit's model, 2026-12-20)
HEAD_OHM = 72.8
OHM_PER_UM = 56.6
SHORTEST_UM = 0.5
GRID_UM = 0.005
SPAN_MV = 586.0  # vrefp - vrefn at the flash's taps, after the references' static drop
COMPARATORS = 15


class LadderError(ValueError):
    pass


def read_errors(text):
    """Errors in mV, threshold less (k - 8)/8 of the span, of comparators 1..15."""
    errors = {int(k): float(v) for k, v in re.findall(r"flash1_comparator(\d+)_mv\s*=\s*(\S+)", text)}
    thresholds = {int(k): float(v) for k, v in re.findall(r"flash1_threshold(\d+)_mv\s*=\s*(\S+)", text)}
    spans = re.findall(r"\bspan_mv\s*=\s*(\S+)", text)
    if errors and thresholds:
        raise LadderError("the log holds both errors and thresholds")
    if thresholds:
        if len(spans) != 1:
            raise LadderError("a log of thresholds needs exactly one span_mv")
        span = float(spans[0])
        errors = {k: value - (k - 8) / 8 * span for k, value in thresholds.items()}
    missing = [k for k in range(1, COMPARATORS + 1) if k not in errors]
    if missing:
        raise LadderError(f"no flash-1 error for comparators {missing}")
    return np.array([errors[k] for k in range(1, COMPARATORS + 1)])


def pull(errors):
    """Antisymmetric part of the error midway between the corners, comparators 1..15, in mV."""
    errors = np.atleast_2d(np.asarray(errors, dtype=float))
    if errors.shape[1] != COMPARATORS or not np.all(np.isfinite(errors)):
        raise LadderError(f"errors must be finite, {COMPARATORS} a corner")
    centre = (errors.max(axis=0) + errors.min(axis=0)) / 2
    return (centre - centre[::-1]) / 2


def next_lengths(lengths, errors, span_mv=SPAN_MV):
    lengths = np.asarray(lengths, dtype=float)
    if lengths.shape != (8,) or np.any(lengths < SHORTEST_UM):
        raise LadderError(f"eight lengths of at least {SHORTEST_UM} um are needed")
    resistance = HEAD_OHM + OHM_PER_UM * lengths
    taps = np.concatenate([[0.0], np.cumsum(resistance)]) / (2 * resistance.sum())
    taps[1:8] -= pull(errors)[:7] / (2 * span_mv)
    segments = np.diff(taps)
    if np.any(segments <= 0):
        raise LadderError("the correction folds the ladder")
    ratio = segments / segments.min()
    shortest = HEAD_OHM + OHM_PER_UM * SHORTEST_UM
    new = (shortest * ratio - HEAD_OHM) / OHM_PER_UM
    return np.round(new / GRID_UM) * GRID_UM


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        lengths = [float(value) for value in arguments[0].split()]
        errors = [read_errors(open(path).read()) for path in arguments[1:]]
        new = next_lengths(lengths, errors)
    except (OSError, ValueError) as error:
        print(f"ladder: error: {error}", file=sys.stderr)
        return 1
    residual = np.abs(np.array(errors) - pull(errors)).max()
    print(" ".join(f"l{k}={value:g}" for k, value in enumerate(new, start=1)))
    print(f"expected worst error after correction: {residual:.2f} mV", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
