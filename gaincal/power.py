"""Average supply power from a transient supply current."""

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, current, voltage, start, stop):
    """Mean power delivered by a supply over [start, stop], in watts.

    current is the ngspice branch current of the supply source, which is
    negative while the source delivers power. The integral is trapezoidal on
    the simulator's own time points, with both window ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.shape != time.shape or time.size < 2:
        raise PowerError("time and current must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PowerError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise PowerError("time points must increase")
    if not stop > start:
        raise PowerError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"window {start} to {stop} lies outside the waveform {time[0]} to {time[-1]}")

    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    power = -voltage * charge / (stop - start)
    if power < 0:
        raise PowerError(f"supply absorbs {-power:.3g} W: check the sign of the current probe")
    return float(power)
