"""Stage gains and DAC steps from forced-decision conversions on transistors."""

import numpy as np

STAGES = 6
GAIN = 2.4
STEP = 1.4
CAL_INPUT = 0.7 / GAIN


class FitError(ValueError):
    pass


def ideal_residue(x, d):
    return GAIN * x - STEP * d


def plan(conversions, seed=1, limit=0.8, tries=400):
    """Input levels and forced decisions that keep every residue within +-limit*Vref.

    Returns (inputs, decisions) with inputs in units of Vref and decisions of shape
    (conversions, STAGES). Each stage sees every decision value at least twice where
    the seed allows it.
    """
    rng = np.random.default_rng(seed)
    best, best_score = None, -1
    for _ in range(tries):
        inputs = rng.uniform(-0.9, 0.9, conversions)
        decisions = np.zeros((conversions, STAGES), dtype=int)
        for n, x in enumerate(inputs):
            for k in range(STAGES):
                allowed = [d for d in (-1, 0, 1) if abs(ideal_residue(x, d)) <= limit]
                d = rng.choice(allowed)
                decisions[n, k] = d
                x = ideal_residue(x, d)
        counts = [min(np.sum(decisions[:, k] == d) for d in (-1, 0, 1)) for k in range(STAGES)]
        score = min(counts)
        if score > best_score:
            best, best_score = (inputs, decisions), score
        if score >= 2:
            break
    return best


def fit(x, d, y):
    """Least-squares fit of y = G*x - Dp*[d=+1] + Dm*[d=-1] + offset.

    x, y in volts (differential), d in {-1, 0, +1}. Returns G, Dp, Dm, offset, rms residual.
    """
    x, d, y = (np.asarray(v, dtype=float) for v in (x, d, y))
    if not (x.shape == d.shape == y.shape) or x.ndim != 1:
        raise FitError("x, d and y must be equal-length vectors")
    if not np.all(np.isin(d, (-1, 0, 1))):
        raise FitError("decisions must be -1, 0 or +1")
    for value in (-1, 1):
        if not np.any(d == value):
            raise FitError(f"no conversion with d = {value:+d}")
    if np.ptp(x) == 0:
        raise FitError("all inputs equal")
    design = np.column_stack([x, -(d == 1).astype(float), (d == -1).astype(float), np.ones_like(x)])
    if np.linalg.matrix_rank(design) < 4:
        raise FitError("forced decisions do not separate gain, steps and offset")
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    gain, step_plus, step_minus, offset = solution
    rms = float(np.sqrt(np.mean((design @ solution - y) ** 2)))
    return float(gain), float(step_plus), float(step_minus), float(offset), rms


def backend_values(gains, steps_plus, steps_minus, vref):
    """The four averaged back-end readings of each stage's calibration, in flash steps.

    Stage k is read through the stages after it with their measured gains, at the
    calibration input of +-0.29 Vref. Rows are stages 1 to 6 and columns are
    B(cal_sign 0, d 0), B(d +1), B(d -1), B(cal_sign 1, d 0).
    """
    half = vref / 2
    values = np.zeros((STAGES, 4))
    for k in range(STAGES):
        later = float(np.prod(gains[k + 1:]))
        x = CAL_INPUT * vref
        values[k] = np.array([
            gains[k] * x,
            gains[k] * x - steps_plus[k],
            -gains[k] * x + steps_minus[k],
            -gains[k] * x,
        ]) / half * later
    return values
