"""SNDR of a coherent sine record and DNL from a ramp histogram."""

import numpy as np

MIN_POINTS = 64
CODES = 256
# fewer hits a code leave the histogram too coarse to read a DNL of 0.5
MIN_HITS = 8


class SpectrumError(ValueError):
    pass


def _record(codes):
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record holds a value that is not a number") from None
    if values.ndim != 1:
        raise SpectrumError("the record must be a vector")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a non-finite value")
    return values


def sndr_db(codes):
    """Signal to noise and distortion of a coherent record, FFT without a window.

    The signal is the largest bin above DC, and every other bin but DC is noise
    or distortion.
    """
    values = _record(codes)
    if values.size < MIN_POINTS:
        raise SpectrumError(f"{values.size} points are too few for a spectrum, at least {MIN_POINTS}")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2

    # one-sided power: every bin but DC and Nyquist stands for two
    power[1:] *= 2
    if values.size % 2 == 0:
        power[-1] /= 2
    power[0] = 0

    signal_bin = int(np.argmax(power))
    signal = power[signal_bin]
    rest = np.sum(power) - signal
    if signal == 0:
        raise SpectrumError("the record is constant")
    if rest <= 0:
        raise SpectrumError("the record holds no noise at all")
    return float(10 * np.log10(signal / rest))


def _codes(codes):
    values = _record(codes)
    if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values >= CODES):
        raise SpectrumError(f"codes must be integers from 0 to {CODES - 1}")
    return values.astype(int)


def dnl(codes):
    """DNL in LSB of codes 1 to 254 (index 0 is code 1) from the histogram of a ramp.

    The ramp must overdrive both ends, so codes 0 and 255 must appear.
    """
    values = _codes(codes)
    counts = np.bincount(values, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise SpectrumError("the ramp does not reach both end codes")
    inner = counts[1:-1]
    if inner.mean() < MIN_HITS:
        raise SpectrumError(f"{inner.mean():.1f} hits a code are too few, at least {MIN_HITS}")
    return inner / inner.mean() - 1


def dnl_lsb(codes):
    """Largest |DNL| over codes 1 to 254."""
    return float(np.max(np.abs(dnl(codes))))
