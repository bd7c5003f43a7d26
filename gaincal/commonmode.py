"""Output common mode of pipeline stages at the end of amplification."""

import numpy as np

from gaincal.flash import falling_edges


class CommonModeError(ValueError):
    pass


def amplify_ends(time, clock, after=0.0, before=0.5e-9):
    """Moments just ahead of every fall of `clock` later than `after`."""
    time, clock = (np.asarray(array, dtype=float) for array in (time, clock))
    if len(time) != len(clock):
        raise CommonModeError("clock and time of different lengths")
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise CommonModeError("time is missing or not increasing")
    if not np.all(np.isfinite(clock)):
        raise CommonModeError("non-finite clock sample")
    if clock.max() - clock.min() < 0.1:
        raise CommonModeError("clock does not switch")

    edges = falling_edges(time, clock, (clock.min() + clock.max()) / 2)
    moments = edges - before
    return moments[(edges > after) & (moments > time[0])]


def errors(time, clock, outp, outn, level, after=0.0, before=0.5e-9):
    """Output common mode minus `level` at the end of every amplification."""
    time, outp, outn = (np.asarray(array, dtype=float) for array in (time, outp, outn))
    if not (len(time) == len(outp) == len(outn)):
        raise CommonModeError("outputs and time of different lengths")
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise CommonModeError("non-finite output sample")
    moments = amplify_ends(time, clock, after, before)
    if len(moments) == 0:
        raise CommonModeError("no amplification ends after the warm-up")
    return np.interp(moments, time, (outp + outn) / 2) - level


def worst(errors_by_stage):
    """Largest magnitude over stages, with the stage and signed error that gave it."""
    if not errors_by_stage:
        raise CommonModeError("no stages")
    stage, values = max(errors_by_stage.items(), key=lambda item: np.max(np.abs(item[1])))
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise CommonModeError(f"stage {stage} has no amplification")
    return stage, float(values[np.argmax(np.abs(values))])
