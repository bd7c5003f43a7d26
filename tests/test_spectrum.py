import numpy as np
import pytest

from gaincal import spectrum

POINTS = 4096


def tone(cycles, amplitude=1.0, points=POINTS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.3)


def quantised(amplitude_lsb, cycles=383):
    return np.clip(np.floor(128 + amplitude_lsb * tone(cycles)), 0, 255).astype(int)


def ramp_codes(hits=64):
    return np.repeat(np.arange(256), hits)


def test_ideal_8_bit_sine():
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS
    assert spectrum.sndr_db(quantised(127.999)) == pytest.approx(49.92, abs=0.2)
    assert spectrum.sndr_db(quantised(128 * 10 ** (-1 / 20))) == pytest.approx(48.92, abs=0.2)


@pytest.mark.parametrize("signal_cycles, spur_cycles", [(383, 100), (100, 383)])
def test_sine_with_one_spur(signal_cycles, spur_cycles):
    record = tone(signal_cycles) + tone(spur_cycles, 0.01)
    assert spectrum.sndr_db(record) == pytest.approx(40.0, abs=1e-6)


def test_spur_at_nyquist_counts_once():
    record = tone(383) + 0.01 * np.cos(np.pi * np.arange(POINTS))
    assert spectrum.sndr_db(record) == pytest.approx(20 * np.log10(1 / np.sqrt(2) / 0.01), abs=1e-6)


@pytest.mark.parametrize("record", [np.zeros(20), np.full(POINTS, 7.0), ["1", "a"] * 100,
                                    np.r_[tone(383)[:-1], np.nan], np.zeros((64, 64))])
def test_sndr_refuses_short_constant_or_garbled(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record)


def test_missing_and_double_width_codes():
    codes = ramp_codes()
    codes[codes == 100] = 101
    codes[codes == 200] = 199
    values = spectrum.dnl(codes)
    assert values[100 - 1] == pytest.approx(-1.0)
    assert values[101 - 1] == pytest.approx(1.0)
    assert values[199 - 1] == pytest.approx(1.0)
    assert spectrum.dnl_lsb(codes) == pytest.approx(1.0)


@pytest.mark.parametrize("narrow, wide", [(50, 150), (150, 50)])
def test_largest_dnl_either_order(narrow, wide):
    # code `narrow` loses 45 of its 64 hits, code `wide` gains 19 and code 0 the rest
    counts = np.full(256, 64)
    counts[narrow] -= 45
    counts[wide] += 19
    counts[0] += 26
    codes = np.repeat(np.arange(256), counts)
    mean = 64 - 26 / 254
    values = spectrum.dnl(codes)
    assert values[narrow - 1] == pytest.approx(19 / mean - 1)
    assert values[wide - 1] == pytest.approx(83 / mean - 1)
    assert spectrum.dnl_lsb(codes) == pytest.approx(1 - 19 / mean)


@pytest.mark.parametrize("codes", [ramp_codes(4), ramp_codes()[64:], ramp_codes()[:-64],
                                   np.r_[ramp_codes(), 256], np.r_[ramp_codes(), 3.5], ["x"] * 300])
def test_dnl_refuses_short_partial_or_garbled(codes):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dnl_lsb(codes)
