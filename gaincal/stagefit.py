"""Stage gains and DAC steps from forced-decision conversions on transistors."""

import numpy as np

STAGES = 6
GAIN = 2.4
STEP = 1.4
CAL_INPUT = 0.7 / GAIN
PASS = 2
ACTIVE = ((1, 2, 3, 4), (3, 4, 5, 6), (1, 2, 5, 6))


class FitError(ValueError):
    pass


def ideal_residue(x, d):
    return GAIN * x - STEP * d


def plan(conversions, seed=6, limit=0.7, scales=(0.975, 1.0), span=0.9, tries=400, redraws=400):
    """Input levels and forced decisions whose residues stay within +-limit*Vref.

    Each conversion forces the stages of one ACTIVE set and puts the others in pass,
    so no residue lies more than four gains from the input. A decision is chosen only
    if it keeps the residue in range for every stage gain and step scaled by one of
    `scales`, which covers the finite OTA gain at every corner. Returns (inputs,
    decisions) with inputs in units of Vref and decisions of shape (conversions,
    STAGES) holding -1, 0, +1 or PASS.
    """
    rng = np.random.default_rng(seed)
    scales = np.asarray(scales, dtype=float)
    best, best_score = None, -1
    for _ in range(tries):
        inputs = np.zeros(conversions)
        decisions = np.full((conversions, STAGES), PASS)
        for n in range(conversions):
            active = ACTIVE[n % len(ACTIVE)]
            for _ in range(redraws):
                start = rng.uniform(-span, span)
                x = np.full(len(scales), start)
                row = []
                for k in range(1, STAGES + 1):
                    if k not in active:
                        row.append(PASS)
                        x = scales * x
                        continue
                    allowed = [d for d in (-1, 0, 1) if np.all(np.abs(scales * ideal_residue(x, d)) <= limit)]
                    if not allowed:
                        break
                    d = rng.choice(allowed)
                    row.append(d)
                    x = scales * ideal_residue(x, d)
                else:
                    inputs[n], decisions[n] = start, row
                    break
            else:
                raise FitError(f"no input keeps conversion {n} in range")
        score = min(np.sum(decisions[:, k] == d) for k in range(STAGES) for d in (-1, 0, 1))
        if score > best_score:
            best, best_score = (inputs, decisions), score
        if score >= 2:
            break
    return best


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
