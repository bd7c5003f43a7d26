import numpy as np
import pytest

from gaincal import stagefit


def synthetic(gain, step_plus, step_minus, offset, seed=3):
    inputs, decisions = stagefit.plan(seed=seed)
    active = decisions[:, 0] != stagefit.PASS
    x = inputs[active] * 0.5
    d = decisions[active, 0]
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


@pytest.mark.parametrize("scale, offset", [(0.975, -0.015), (0.99, 0.0), (1.0, 0.015)])
def test_plan_keeps_residues_in_range_and_uses_every_decision(scale, offset):
    inputs, decisions = stagefit.plan()
    for x, row in zip(inputs, decisions):
        forced = np.nonzero(row != stagefit.PASS)[0]
        assert len(forced) == 2 and forced[1] == forced[0] + 1
        for d in row:
            x = scale * (x if d == stagefit.PASS else stagefit.ideal_residue(x, d)) + offset
            if d != stagefit.PASS:
                assert abs(x) <= 0.75 + 1e-12
    for k in range(stagefit.STAGES):
        for value in (-1, 0, 1):
            assert np.sum(decisions[:, k] == value) == 2


def test_plan_refuses_a_pair_count_it_cannot_cover():
    with pytest.raises(stagefit.FitError):
        stagefit.plan(per_pair=4)


def test_force_levels_give_each_code():
    high, low = stagefit.force_levels([-1, 0, 1, stagefit.PASS])
    assert list(high) == [False, False, True, True]
    assert list(low) == [False, True, True, False]


def test_force_levels_refuse_an_unknown_decision():
    with pytest.raises(stagefit.FitError):
        stagefit.force_levels([0, 3])


def test_fit_within_drops_compressed_residues():
    runs = [synthetic(2.38, 0.69, 0.69, 0.001, seed=seed) for seed in (1, 2)]
    x, d, y = (np.concatenate(parts) for parts in zip(*runs))
    assert np.sum(d == 1) >= 4
    outer = np.flatnonzero(d == 1)[:2]
    squeezed = y.copy()
    squeezed[outer] = np.where(y[outer] > 0, 0.45, -0.45)
    gain, step_plus, step_minus, offset, rms, dropped = stagefit.fit_within(x, d, squeezed, 0.4)
    assert dropped == 2
    assert gain == pytest.approx(2.38, abs=1e-9)
    assert step_plus == pytest.approx(0.69, abs=1e-9)
    assert step_minus == pytest.approx(0.69, abs=1e-9)
    assert offset == pytest.approx(0.001, abs=1e-9)
    assert rms < 1e-12
    assert stagefit.fit(x, d, squeezed)[4] > 1e-3


def test_fit_within_refuses_too_few_points_in_range():
    x, d, y = synthetic(2.38, 0.69, 0.69, 0.0)
    assert stagefit.fit_within(x, d, y, 0.4)[5] == 0
    squeezed = np.where(d == 1, 0.6, y)
    with pytest.raises(stagefit.FitError):
        stagefit.fit_within(x, d, squeezed, 0.4)


def test_fit_within_refuses_garbled_input():
    x, d, y = synthetic(2.38, 0.69, 0.69, 0.0)
    with pytest.raises(stagefit.FitError):
        stagefit.fit_within(x, d[:-1], y, 0.4)
    y[0] = np.nan
    with pytest.raises(stagefit.FitError):
        stagefit.fit_within(x, d, y, 0.4)


def test_pass_error_takes_the_largest_in_either_order():
    x = np.array([0.30, -0.30, 0.10, -0.20])
    y = x + 0.002 + np.array([0.0, -0.003, 0.001, 0.0])
    assert stagefit.pass_error(x, y, 0.002) == pytest.approx(0.003)
    assert stagefit.pass_error(x[::-1], y[::-1], 0.002) == pytest.approx(0.003)
    y = x + 0.002 + np.array([0.0, 0.001, -0.004, 0.0])
    assert stagefit.pass_error(x, y, 0.002) == pytest.approx(0.004)


def test_pass_error_shows_a_stage_that_amplifies():
    x = np.array([0.30, -0.30])
    assert stagefit.pass_error(x, x, 0.0) == pytest.approx(0.0)
    assert stagefit.pass_error(x, 2 * x, 0.0) == pytest.approx(0.30)
    assert stagefit.pass_error(x, -x, 0.0) == pytest.approx(0.60)


def test_pass_error_refuses_garbled_input():
    with pytest.raises(stagefit.FitError):
        stagefit.pass_error([0.3, -0.3], [0.3], 0.0)
    with pytest.raises(stagefit.FitError):
        stagefit.pass_error([], [], 0.0)
    with pytest.raises(stagefit.FitError):
        stagefit.pass_error([0.3, -0.3], [0.3, np.nan], 0.0)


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
