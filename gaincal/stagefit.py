"""Stage gains and DAC steps from forced-decision conversions on transistors."""

import numpy as np

STAGES = 6
GAIN = 2.4
STEP = 1.4
CAL_INPUT = 0.7 / GAIN
PASS = 2


class FitError(ValueError):
    pass


def ideal_residue(x, d):
    return GAIN * x - STEP * d


def plan(per_pair=6, limit=0.75, scales=(0.975, 1.0), offsets=(-0.015, 0.0, 0.015), seed=6, tries=4000):
    """Input levels and forced decisions, two adjacent stages forced a conversion.

    Stages 1 and 2, 3 and 4, 5 and 6 take `per_pair` conversions each, with every
    other stage in pass, so only two gains lie between the input and any residue. A
    decision pair is kept only if both residues stay within +-limit for every stage
    gain scaled by one of `scales` and every stage output offset in `offsets` (units of
    Vref), so each forced stage sees every decision twice. Returns (inputs, decisions)
    with inputs in units of Vref and decisions of shape (conversions, STAGES) holding
    -1, 0, +1 or PASS.
    """
    rng = np.random.default_rng(seed)
    cases = np.array([(a, b) for a in scales for b in offsets])
    combinations = [(-1, 0), (-1, 1), (0, -1), (0, 1), (1, -1), (1, 0)]
    if per_pair != len(combinations):
        raise FitError(f"a pair takes {len(combinations)} conversions")
    inputs, decisions = [], []
    for first in range(0, STAGES, 2):
        for pair in combinations:
            for _ in range(tries):
                start = rng.uniform(-0.9, 0.9)
                x = np.full(len(cases), start)
                fits = True
                for k in range(STAGES):
                    d = pair[k - first] if first <= k < first + 2 else None
                    x = cases[:, 0] * (x if d is None else ideal_residue(x, d)) + cases[:, 1]
                    if d is not None and np.any(np.abs(x) > limit):
                        fits = False
                        break
                if fits:
                    break
            else:
                raise FitError(f"no input keeps stages {first + 1} and {first + 2} in range at {pair}")
            row = [PASS] * STAGES
            row[first:first + 2] = pair
            inputs.append(start)
            decisions.append(row)
    return np.array(inputs), np.array(decisions)


def force_levels(decisions):
    """force_dh and force_dl for each decision; pass is the code dh = 1, dl = 0."""
    decisions = np.asarray(decisions)
    if not np.all(np.isin(decisions, (-1, 0, 1, PASS))):
        raise FitError("decisions must be -1, 0, +1 or PASS")
    high = (decisions == 1) | (decisions == PASS)
    low = (decisions == 0) | (decisions == 1)
    return high, low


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


def fit_within(x, d, y, limit, least=2):
    """fit() on the conversions whose residue lies within +-limit.

    Every decision must keep `least` conversions. Returns the five results of fit()
    and the number of conversions dropped.
    """
    x, d, y = (np.asarray(v, dtype=float) for v in (x, d, y))
    if not (x.shape == d.shape == y.shape):
        raise FitError("x, d and y must be equal-length vectors")
    if not np.all(np.isfinite(y)):
        raise FitError("non-finite residue")
    keep = np.abs(y) <= limit
    for value in (-1, 0, 1):
        if np.sum(keep & (d == value)) < least:
            raise FitError(f"fewer than {least} conversions in range with d = {value:+d}")
    return (*fit(x[keep], d[keep], y[keep]), int(np.sum(~keep)))


def pass_error(x, y, offset):
    """Largest |y - x - offset| of a stage in pass."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size == 0:
        raise FitError("pass inputs and residues must be equal-length and not empty")
    error = np.abs(y - x - offset)
    if not np.all(np.isfinite(error)):
        raise FitError("non-finite pass residue")
    return float(error.max())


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
