"""Flash back end judged against the residue that drives it."""

import numpy as np

from gaincal.offset import rising_edges

THRESHOLDS = (-0.250, 0.0, 0.250)


class FlashError(ValueError):
    pass


def falling_edges(time, clock, level):
    return rising_edges(time, -clock, -level)


def conversions(time, sample_clock, latch_clock, signal, residue, bits, before=0.3e-9):
    """Sampled input, latched residue and thermometer count of every whole conversion.

    A conversion is a fall of latch_clock that has a fall of sample_clock less
    than one latch period ahead of it and a rise of latch_clock after it. The
    input and the residue are read `before` ahead of their falls, so that the
    comparators' kickback is not read as residue. The bits are read just before
    the following rise, which checks that the latch holds its decision.
    """
    time = np.asarray(time, dtype=float)
    sample_clock, latch_clock, signal, residue = (
        np.asarray(array, dtype=float) for array in (sample_clock, latch_clock, signal, residue))
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    if len(time) < 4 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise FlashError("time is missing or not increasing")
    for array in (sample_clock, latch_clock, signal, residue, *bits):
        if len(array) != len(time):
            raise FlashError("waveforms of different lengths")
        if not np.all(np.isfinite(array)):
            raise FlashError("non-finite sample")
    for clock in (sample_clock, latch_clock):
        if clock.max() - clock.min() < 0.1:
            raise FlashError("a clock does not switch")

    level = (latch_clock.min() + latch_clock.max()) / 2
    samples = falling_edges(time, sample_clock, level)
    latches = falling_edges(time, latch_clock, level)
    resets = rising_edges(time, latch_clock, level)
    if len(latches) < 2:
        raise FlashError(f"only {len(latches)} latch edges")
    period = np.median(np.diff(latches))

    inputs, residues, codes = [], [], []
    for latch in latches:
        ahead = samples[(samples < latch) & (samples > latch - period)]
        after = resets[resets > latch]
        if len(ahead) == 0 or len(after) == 0:
            continue
        inputs.append(np.interp(ahead[-1] - before, time, signal))
        residues.append(np.interp(latch - before, time, residue))
        read = after[0] - before
        codes.append(int(sum(np.interp(read, time, bit) > level for bit in bits)))
    if len(codes) < 4:
        raise FlashError(f"only {len(codes)} whole conversions")
    return np.array(inputs), np.array(residues), np.array(codes)


def ideal_code(residue, thresholds=THRESHOLDS):
    residue = np.asarray(residue, dtype=float)
    return (residue[..., None] > np.asarray(thresholds)).sum(axis=-1)


def figures(inputs, residues, codes, thresholds=THRESHOLDS, margin=0.015):
    """Codes seen, monotonicity against the input, and codes that disagree with the residue.

    A residue within margin of a threshold may read either way.
    """
    inputs = np.asarray(inputs, dtype=float)
    residues = np.asarray(residues, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if not (len(inputs) == len(residues) == len(codes)) or len(codes) < 4:
        raise FlashError("too few conversions")
    if np.any(codes < 0) or np.any(codes > len(thresholds)):
        raise FlashError("code out of range")

    order = np.argsort(inputs, kind="stable")
    lowest = ideal_code(residues - margin, thresholds)
    highest = ideal_code(residues + margin, thresholds)
    return {
        "codes_seen": len(set(codes.tolist())),
        "monotonic": int(np.all(np.diff(codes[order]) >= 0)),
        "errors": int(np.sum((codes < lowest) | (codes > highest))),
    }
