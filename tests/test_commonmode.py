import numpy as np
import pytest

from gaincal import commonmode

VDD = 1.8
PERIOD = 100e-9


def record(levels, offset=0.0):
    """Outputs whose common mode is 0.85 V plus levels[k] at the end of the high phase of period k."""
    count = len(levels)
    time = np.linspace(0.0, count * PERIOD, count * 1000 + 1)
    period = np.minimum(np.floor(time / PERIOD).astype(int), count - 1)
    phase = time % PERIOD
    clock = VDD * np.clip(np.minimum((phase - 1e-9) / 0.2e-9, (60e-9 - phase) / 0.2e-9), 0, 1)
    common = 0.85 + np.where(phase < 61e-9, np.asarray(levels)[period], 0.3)
    return time, clock, common + 0.2 + offset, common - 0.2 - offset


def test_common_mode_is_read_ahead_of_each_fall():
    levels = [0.004, -0.012, 0.03, 0.0]
    assert np.allclose(commonmode.errors(*record(levels), 0.85), levels, atol=1e-6)


def test_differential_swing_is_ignored():
    levels = [0.01, 0.01, 0.01]
    assert np.allclose(commonmode.errors(*record(levels, offset=0.1), 0.85), levels, atol=1e-6)


def test_warm_up_is_skipped():
    levels = [0.2, 0.01, -0.02]
    assert np.allclose(commonmode.errors(*record(levels), 0.85, after=PERIOD), levels[1:], atol=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    stages = {1: np.array([0.005, -0.018]), 2: np.array([0.012, 0.009])}
    keys = list(stages)[::order]
    stage, error = commonmode.worst({key: stages[key] for key in keys})
    assert (stage, error) == (1, pytest.approx(-0.018))


def test_missing_clock_edges_fail():
    time, clock, outp, outn = record([0.0, 0.0])
    with pytest.raises(commonmode.CommonModeError):
        commonmode.errors(time, np.zeros_like(clock), outp, outn, 0.85)


def test_garbled_samples_fail():
    time, clock, outp, outn = record([0.0, 0.0])
    outp[10] = np.nan
    with pytest.raises(commonmode.CommonModeError):
        commonmode.errors(time, clock, outp, outn, 0.85)
    with pytest.raises(commonmode.CommonModeError):
        commonmode.errors(time[:-5], clock, outp, outn, 0.85)
