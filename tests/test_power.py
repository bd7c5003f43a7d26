import numpy as np
import pytest

from gaincal import power


def test_constant_current():
    time = np.array([0.0, 1e-9, 5e-9, 6e-9, 20e-9])
    current = np.full(time.size, -2e-3)
    assert power.average_power(time, current, 1.8, 0.0, 20e-9) == pytest.approx(3.6e-3, rel=1e-12)


def test_trapezoid_on_uneven_points():
    # a finely sampled 10 mA pulse and a long quiet stretch of two points: the mean
    # is 2 mA, and an average over the point count would give about 9.7 mA
    spike = np.linspace(1e-9, 2e-9, 101)
    time = np.concatenate([[0.0], spike, [3e-9, 10e-9]])
    current = np.concatenate([[0.0], np.full(spike.size, -10e-3), [0.0, 0.0]])
    expected = 1.8 * (10e-3 * 1e-9 + 10e-3 * 1e-9 / 2 * 2) / 10e-9
    assert power.average_power(time, current, 1.8, 0.0, 10e-9) == pytest.approx(expected, rel=1e-9)


def test_window_ends_interpolated():
    time = np.array([0.0, 10e-9])
    current = np.array([0.0, -10e-3])
    # mean of the ramp over 2.5 to 7.5 ns is 5 mA
    assert power.average_power(time, current, 2.0, 2.5e-9, 7.5e-9) == pytest.approx(10e-3, rel=1e-12)


def test_swapped_probe_sign_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(power.PowerError, match="sign"):
        power.average_power(time, np.full(11, 2e-3), 1.8, 0.0, 10e-9)


@pytest.mark.parametrize("start, stop", [(0.0, 11e-9), (-1e-9, 5e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_bad_window_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(power.PowerError):
        power.average_power(time, np.full(11, -1e-3), 1.8, start, stop)


@pytest.mark.parametrize("time, current", [
    ([], []),
    ([0.0, 1e-9, 1e-9, 2e-9], [-1e-3] * 4),
    ([0.0, 1e-9, 2e-9], [-1e-3, float("nan"), -1e-3]),
    ([0.0, 1e-9, 2e-9], [-1e-3, -1e-3]),
])
def test_garbled_waveform_fails(time, current):
    with pytest.raises(power.PowerError):
        power.average_power(time, current, 1.8, 0.0, 1e-9)
