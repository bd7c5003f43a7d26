"""Comparator threshold from a clocked ramp."""

from pathlib import Path

import numpy as np


class OffsetError(ValueError):
    pass


def rising_edges(time, clock, level):
    below = clock[:-1] < level
    above = clock[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions(time, clock, signal, output, level=None):
    """Input at each rising clock edge and the output bit that edge latched.

    The bit is read just before the next rising edge, at the end of the reset
    phase, so an output that fails to hold through reset reads wrong.
    """
    time, clock, signal, output = (np.asarray(array, dtype=float)
                                   for array in (time, clock, signal, output))
    if not (len(time) == len(clock) == len(signal) == len(output)):
        raise OffsetError("waveforms of different lengths")
    if len(time) < 4 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise OffsetError("time is missing or not increasing")
    if level is None:
        level = (clock.min() + clock.max()) / 2
    if clock.max() - clock.min() < 0.1:
        raise OffsetError("clock does not switch")

    edges = rising_edges(time, clock, level)
    if len(edges) < 4:
        raise OffsetError(f"only {len(edges)} clock edges")
    inputs = np.interp(edges[:-1], time, signal)
    read = edges[1:] - 0.02 * np.diff(edges)
    bits = np.interp(read, time, output) > level
    return inputs, bits


def flip_point(inputs, bits, tolerance=0.05):
    """Input at which the decision changes from 0 below to 1 above."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if len(inputs) != len(bits) or len(inputs) < 4:
        raise OffsetError("too few decisions")
    order = np.argsort(inputs, kind="stable")
    x = inputs[order]
    b = bits[order]

    # errors of every split: ones below it plus zeros above it
    ones_below = np.concatenate(([0], np.cumsum(b)))
    zeros_above = np.concatenate((np.cumsum((~b)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    best = errors.min()
    if best > max(2, tolerance * len(b)):
        raise OffsetError(f"{best} of {len(b)} decisions disagree with any single threshold")
    splits = np.nonzero(errors == best)[0]
    split = splits[len(splits) // 2]
    if split == 0 or split == len(x):
        raise OffsetError("the decision never flips within the ramp")
    return (x[split - 1] + x[split]) / 2


def ramp_flip_points(inputs, bits):
    """Flip points of a ramp that turns once, as (rising, falling)."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=bool)
    if len(inputs) < 8:
        raise OffsetError("too few decisions")
    top = int(np.argmax(inputs))
    bottom = int(np.argmin(inputs))
    turn = top if 0 < top < len(inputs) - 1 else bottom
    if not 2 < turn < len(inputs) - 3:
        raise OffsetError("the ramp does not turn")
    first = flip_point(inputs[:turn + 1], bits[:turn + 1])
    second = flip_point(inputs[turn:], bits[turn:])
    if turn == top:
        return first, second
    return second, first


def settled_mean(time, value, skip=0.1):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= time[0] + skip * (time[-1] - time[0])
    if keep.sum() < 2:
        raise OffsetError("record too short")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def peak_deviation(time, value, skip=0.1):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= time[0] + skip * (time[-1] - time[0])
    if keep.sum() < 2:
        raise OffsetError("record too short")
    return np.abs(value[keep] - np.median(value[keep])).max()


def decision_delays(time, clock, output, level=None):
    """Delay from each rising clock edge to the output change that it caused."""
    time, clock, output = (np.asarray(array, dtype=float) for array in (time, clock, output))
    if level is None:
        level = (clock.min() + clock.max()) / 2
    edges = rising_edges(time, clock, level)
    if len(edges) < 2:
        raise OffsetError(f"only {len(edges)} clock edges")
    crossing = np.nonzero(np.diff(np.sign(output - level)) != 0)[0]
    fraction = (level - output[crossing]) / (output[crossing + 1] - output[crossing])
    changes = time[crossing] + fraction * (time[crossing + 1] - time[crossing])

    delays = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = changes[(changes >= start) & (changes < stop)]
        if len(inside) > 1:
            raise OffsetError(f"output toggles {len(inside)} times after the edge at {start:.4g} s")
        if len(inside):
            delays.append(inside[0] - start)
    return np.array(delays)


def window_margin(offsets, low, high):
    """Sample nearest to either end of a window, and its distance inside it (negative outside)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise OffsetError("no offsets, or an unreadable one")
    if not low < high:
        raise OffsetError("window is empty")
    margins = np.minimum(offsets - low, high - offsets)
    worst = int(np.argmin(margins))
    return offsets[worst], margins[worst]


def printed_figure(path, name):
    """Value of one "name = number" line that a post script printed."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"{path}: no such log")
    values = []
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            try:
                values.append(float(value))
            except ValueError:
                raise OffsetError(f"{path}: unreadable {name} ({value.strip()})") from None
    if len(values) != 1:
        raise OffsetError(f"{path}: {len(values)} values of {name}")
    if not np.isfinite(values[0]):
        raise OffsetError(f"{path}: {name} is not finite")
    return values[0]
