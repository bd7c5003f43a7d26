"""Settling time of a step to a band around its final value."""

import numpy as np


class SettlingError(ValueError):
    pass


def settle_time(time, signal, start, fraction=1e-3, final_span=10e-9, origin=None):
    """Time from start until signal stays within fraction of its step around the final value.

    The final value is the mean over the last final_span of the record. The step runs from origin
    to the final value, or from the value at start when no origin is given.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 3:
        raise SettlingError("time and signal differ in length or are too short")
    if not np.all(np.diff(time) > 0):
        raise SettlingError("time does not rise")
    if not time[0] <= start < time[-1] - final_span:
        raise SettlingError("start lies outside the record or inside the final span")

    final = signal[time >= time[-1] - final_span].mean()
    initial = np.interp(start, time, signal) if origin is None else origin
    band = fraction * abs(final - initial)
    if band == 0:
        raise SettlingError("no step")

    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - final_span:
        raise SettlingError("signal has not settled by the end of the record")
    # interpolate the crossing into the band after the last sample outside it
    error_out = abs(signal[last] - final) - band
    error_in = abs(signal[last + 1] - final) - band
    crossing = time[last] + (time[last + 1] - time[last]) * error_out / (error_out - error_in)
    return crossing - start


def ready_time(time, signals, start, band, final_span=0.5e-6):
    """Time from start until every signal stays within band (volts) of its own final value."""
    if not signals:
        raise SettlingError("no signals")
    time = np.asarray(time, dtype=float)
    if time.size < 3 or not np.all(np.diff(time) > 0):
        raise SettlingError("time is too short or does not rise")
    if not time[0] <= start < time[-1] - final_span:
        raise SettlingError("start lies outside the record or inside the final span")
    if band <= 0:
        raise SettlingError("band must be positive")

    latest = 0.0
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        if signal.size != time.size:
            raise SettlingError(f"{name} differs in length from time")
        final = signal[time >= time[-1] - final_span].mean()
        outside = np.nonzero((time >= start) & (np.abs(signal - final) > band))[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if time[last] >= time[-1] - final_span:
            raise SettlingError(f"{name} has not settled by the end of the record")
        latest = max(latest, time[last + 1] - start)
    return latest
