import numpy as np
import pytest

from bauvik.ladder import HEAD_OHM, OHM_PER_UM, LadderError, main, next_lengths, pull, read_errors

EQUAL = [0.5] * 8


def taps(lengths):
    resistance = HEAD_OHM + OHM_PER_UM * np.asarray(lengths)
    full = np.concatenate([resistance, resistance[::-1]])
    return np.cumsum(full)[:-1] / full.sum()


def inward(k, millivolts):
    """Comparator k and its mirror pulled toward mid-scale by the same amount."""
    errors = np.zeros(15)
    errors[k - 1] = millivolts
    errors[15 - k] = -millivolts
    return errors


def test_no_error_keeps_equal_segments():
    assert next_lengths(EQUAL, [np.zeros(15)]) == pytest.approx(EQUAL)


def test_inward_pull_moves_the_threshold_outward_by_the_pull():
    span = 586.0
    new = next_lengths(EQUAL, [inward(4, 10.0)], span)
    before, after = taps(EQUAL), taps(new)
    threshold = lambda t, k: (t[k - 1] - t[15 - k]) * span
    # comparator 4 sits below mid-scale: its threshold must fall by about 10 mV, not rise or halve
    assert threshold(after, 4) - threshold(before, 4) == pytest.approx(-10.0, abs=0.6)
    assert threshold(after, 8) == pytest.approx(0.0, abs=1e-9)
    assert min(new) == pytest.approx(0.5)


def test_corner_order_does_not_matter_and_midpoint_is_taken():
    first, second = inward(3, 12.0), inward(3, 4.0)
    assert pull([first, second]) == pytest.approx(pull([second, first]))
    assert pull([first, second])[2] == pytest.approx(8.0)


def test_log_with_a_missing_comparator_fails(tmp_path):
    text = "\n".join(f"flash1_comparator{k}_mv = 1.0" for k in range(1, 15))
    with pytest.raises(LadderError, match="15"):
        read_errors(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert main([" ".join(["0.5"] * 8), str(log)]) == 1


def test_garbled_value_and_short_lengths_fail():
    with pytest.raises(ValueError):
        read_errors("\n".join(f"flash1_comparator{k}_mv = x1" for k in range(1, 16)))
    with pytest.raises(LadderError):
        next_lengths([0.5] * 7, [np.zeros(15)])


def test_block_run_thresholds_give_errors_against_the_span():
    lines = [f"flash1_threshold{k}_mv = {(k - 8) / 8 * 590.0 + (2.0 if k == 15 else 0.0)}" for k in range(1, 16)]
    errors = read_errors("\n".join(lines + ["span_mv = 590.0"]))
    assert errors[14] == pytest.approx(2.0)
    assert np.allclose(errors[:14], 0.0)


def test_block_run_without_span_fails():
    lines = [f"flash1_threshold{k}_mv = {(k - 8) * 75.0}" for k in range(1, 16)]
    with pytest.raises(LadderError, match="span"):
        read_errors("\n".join(lines))
