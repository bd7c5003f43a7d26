import numpy as np
import pytest

from gaincal import stagefit


def synthetic(gain, step_plus, step_minus, offset, seed=3):
    inputs, decisions = stagefit.plan(12, seed=seed)
    x = inputs * 0.5
    d = decisions[:, 0]
    y = gain * x - step_plus * (d == 1) + step_minus * (d == -1) + offset
    return x, d, y


def test_fit_recovers_known_stage():
    x, d, y = synthetic(2.37, 0.688, 0.694, 0.004)
    gain, step_plus, step_minus, offset, rms = stagefit.fit(x, d, y)
    assert gain == pytest.approx(2.37, abs=1e-9)
    assert step_plus == pytest.approx(0.688, abs=1e-9)
    assert step_minus == pytest.approx(0.694, abs=1e-9)
    assert offset == pytest.approx(0.004, abs=1e-9)
    assert rms < 1e-12


def test_fit_keeps_step_signs_apart():
    x, d, y = synthetic(2.4, 0.60, 0.80, 0.0)
    _, step_plus, step_minus, _, _ = stagefit.fit(x, d, y)
    assert step_plus == pytest.approx(0.60)
    assert step_minus == pytest.approx(0.80)
    x, d, y = synthetic(2.4, 0.80, 0.60, 0.0)
    _, step_plus, step_minus, _, _ = stagefit.fit(x, d, y)
    assert step_plus == pytest.approx(0.80)
    assert step_minus == pytest.approx(0.60)


def test_fit_refuses_missing_decision():
    x = np.array([0.1, 0.2, 0.3, 0.4])
    d = np.array([0, 0, 1, 1])
    with pytest.raises(stagefit.FitError):
        stagefit.fit(x, d, 2.4 * x)


def test_fit_refuses_garbled_input():
    with pytest.raises(stagefit.FitError):
        stagefit.fit([0.1, 0.2], [0, 2], [0.2, 0.4])
    with pytest.raises(stagefit.FitError):
        stagefit.fit([0.1, 0.2, 0.3], [0, 1], [0.2, 0.4, 0.6])


def test_plan_keeps_residues_in_range_and_uses_every_decision():
    inputs, decisions = stagefit.plan(12, seed=1)
    for x, row in zip(inputs, decisions):
        for d in row:
            x = stagefit.ideal_residue(x, d)
            assert abs(x) <= 0.8 + 1e-12
    for k in range(stagefit.STAGES):
        for value in (-1, 0, 1):
            assert np.sum(decisions[:, k] == value) >= 1


def test_backend_values_give_design_steps():
    gains = np.full(6, 2.4)
    steps = np.full(6, 1.4 * 0.5)
    values = stagefit.backend_values(gains, steps, steps, 0.5)
    plus = values[:, 0] - values[:, 1]
    minus = values[:, 2] - values[:, 3]
    design = 2.8 * 2.4 ** (5 - np.arange(6))
    assert plus == pytest.approx(design)
    assert minus == pytest.approx(design)
    assert values[0, 0] > 0 > values[0, 3]
