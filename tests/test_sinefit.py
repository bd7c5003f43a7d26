import numpy as np
import pytest

from gaincal import sinefit

RATE = 7e6
FREQUENCY = 656.25e3


def test_fit_recovers_known_sine():
    time = np.arange(32) / RATE
    samples = 3.0 + 2.0 * np.sin(2 * np.pi * FREQUENCY * time + 0.7)
    result = sinefit.fit(time, samples, FREQUENCY)
    assert result.amplitude == pytest.approx(2.0, rel=1e-9)
    assert result.phase == pytest.approx(0.7, abs=1e-9)
    assert result.offset == pytest.approx(3.0, abs=1e-9)
    assert result.rms < 1e-9


def test_fit_tells_sign_and_factor_two():
    time = np.arange(32) / RATE
    base = np.sin(2 * np.pi * FREQUENCY * time)
    plain = sinefit.fit(time, base, FREQUENCY)
    inverted = sinefit.fit(time, -base, FREQUENCY)
    doubled = sinefit.fit(time, 2 * base, FREQUENCY)
    assert abs(abs(inverted.phase - plain.phase) - np.pi) < 1e-9
    assert doubled.amplitude == pytest.approx(2 * plain.amplitude, rel=1e-9)


def test_rms_of_ideal_quantizer():
    rate, count = 7e6, 4096
    frequency = 383 * rate / count
    amplitude = 128 * 10 ** (-1 / 20)
    time = np.arange(count) / rate
    codes = np.clip(np.floor(128 + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)), 0, 255)
    assert sinefit.rms_error_lsb(codes, frequency, rate) == pytest.approx(1 / np.sqrt(12), abs=0.01)


def test_rms_in_lsb_not_halved_or_doubled():
    count = 32
    time = np.arange(count) / RATE
    ideal = 128 + 100 * np.sin(2 * np.pi * FREQUENCY * time)
    error = np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    codes = np.round(ideal) + error
    fitted = sinefit.rms_error_lsb(codes, FREQUENCY, RATE)
    assert 0.9 < fitted < 1.2


def test_wrong_frequency_leaves_large_residual():
    time = np.arange(32) / RATE
    codes = np.round(128 + 100 * np.sin(2 * np.pi * FREQUENCY * time))
    assert sinefit.rms_error_lsb(codes, 2 * FREQUENCY, RATE) > 10


@pytest.mark.parametrize("codes", [[], [128.0] * 3, [128, 129, float("nan"), 130, 127], [128.5] * 8, [-1, 0, 1, 2, 3],
                                   [[128, 129], [130, 131]]])
def test_garbled_codes_fail(codes):
    with pytest.raises(sinefit.FitError):
        sinefit.rms_error_lsb(codes, FREQUENCY, RATE)


def test_mismatched_lengths_fail():
    with pytest.raises(sinefit.FitError):
        sinefit.fit(np.arange(10) / RATE, np.zeros(9), FREQUENCY)


def test_zero_frequency_fails():
    with pytest.raises(sinefit.FitError):
        sinefit.fit(np.arange(10) / RATE, np.zeros(10), 0.0)
