"""Residues of a stage whose forced decision changes at different moments."""

import numpy as np

from gaincal.flash import falling_edges


class ForcingError(ValueError):
    pass


def residues(time, clock, residue, before=0.3e-9):
    """Residue just ahead of every fall of the amplify-phase clock."""
    time, clock, residue = (np.asarray(array, dtype=float) for array in (time, clock, residue))
    if not (len(time) == len(clock) == len(residue)):
        raise ForcingError("waveforms of different lengths")
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise ForcingError("time is missing or not increasing")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(residue))):
        raise ForcingError("non-finite sample")
    if clock.max() - clock.min() < 0.1:
        raise ForcingError("clock does not switch")
    edges = falling_edges(time, clock, (clock.min() + clock.max()) / 2)
    return np.interp(edges - before, time, residue)


def error_pct(toggled, static, full_scale=0.5, step=0.35):
    """Largest residue difference between the two runs, in percent of full scale.

    The static run must show the forced step of at least `step` volts, or the
    comparison proves nothing.
    """
    toggled = np.asarray(toggled, dtype=float)
    static = np.asarray(static, dtype=float)
    if len(toggled) != len(static):
        raise ForcingError(f"{len(toggled)} conversions against {len(static)}")
    if len(static) < 3:
        raise ForcingError("too few conversions")
    if static.max() - static.min() < step:
        raise ForcingError("the forced decision never reached the residue")
    return 100 * np.abs(toggled - static).max() / full_scale
