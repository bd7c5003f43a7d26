from dataclasses import replace

import numpy as np
import pytest

from gaincal import parameters as p
from gaincal.model import StageParameters


def known_stage():
    return StageParameters(cs=p.CS, cf=p.CF, cp=150e-15, ota_gain=400.0, vrefp=0.49, vrefn=0.51,
                           caltap=0.248, offset=2e-3, hi=0.155, lo=-0.14, tau=0.0, noise=0.0)


def fit_figures(stage):
    x = 0.1
    return {
        "gain": (stage.residue(x, 0, x) - stage.residue(0.0, 0, 0.0)) / x,
        "step_plus": stage.residue(0.0, 0, 0.0) - stage.residue(0.0, 1, 0.0),
        "step_minus": stage.residue(0.0, -1, 0.0) - stage.residue(0.0, 0, 0.0),
        "offset": stage.residue(0.0, 0, 0.0),
        "calibration": (stage.residue(0.0, 0, stage.caltap), stage.residue(0.0, 0, -stage.caltap)),
    }


def test_fit_gives_back_the_stage():
    stage = known_stage()
    stage = replace(stage, cs=142e-15)
    found = p.stage_from_fit(**fit_figures(stage), hi=stage.hi, lo=stage.lo, ota_gain=stage.ota_gain, cp=stage.cp)
    for name in ("cs", "vrefp", "vrefn", "caltap", "offset"):
        assert getattr(found, name) == pytest.approx(getattr(stage, name), rel=1e-9), name


def test_finite_gain_and_offset_act_as_the_equation_says():
    stage = replace(known_stage(), offset=0.0)
    total = stage.cs + stage.cf + stage.cp
    expected = (stage.cs + stage.cf) / (stage.cf + total / stage.ota_gain)
    assert fit_figures(stage)["gain"] == pytest.approx(expected)
    shifted = replace(stage, offset=1e-3)
    assert shifted.residue(0.0, 0, 0.0) == pytest.approx(1e-3 * total / (stage.cf + total / stage.ota_gain))


def test_without_calibration_residues_the_tap_is_the_ladder_s():
    figures = dict(fit_figures(known_stage()), calibration=None)
    assert p.stage_from_fit(**figures, hi=0.15, lo=-0.15, ota_gain=400.0, cp=150e-15).caltap == 0.25


@pytest.mark.parametrize("change", [{"gain": 4.5}, {"gain": float("nan")}, {"step_plus": -0.6},
                                    {"hi": -0.2}, {"calibration": (-0.4, 0.3)}, {"ota_gain": 2.0}, {"cp": -1e-15}])
def test_bad_figures_fail(change):
    figures = dict(fit_figures(known_stage()), hi=0.15, lo=-0.15, ota_gain=400.0, cp=150e-15)
    figures.update(change)
    with pytest.raises(p.ParameterError):
        p.stage_from_fit(**figures)


def test_input_noise():
    assert p.input_noise(0.0, 2.4, 27, 0.0) == pytest.approx(185.8e-6, rel=2e-3)
    assert p.input_noise(2.4e-3, 2.4, 27, 0.0) == pytest.approx(np.hypot(185.8e-6, 1e-3), rel=2e-3)
    with pytest.raises(p.ParameterError):
        p.input_noise(-1e-6, 2.4, 27, 0.0)
    with pytest.raises(p.ParameterError):
        p.input_noise(0.0, 2.4, 27, -1e-15)


def test_sampled_noise_counts_the_summing_node():
    # cp equal to cs + cf doubles the variance: 2 kT 480 fF / (240 fF)^2 at 27 C
    assert p.input_noise(0.0, 2.4, 27, 240e-15) == pytest.approx(262.8e-6, rel=2e-3)
    # the measured cp of about 176 fF
    assert p.input_noise(0.0, 2.4, 27, 176e-15) == pytest.approx(244.6e-6, rel=2e-3)
    assert p.input_noise(0.0, 2.4, 85, 176e-15) > p.input_noise(0.0, 2.4, 27, 176e-15)


def test_mismatch_is_seeded_and_sized_by_the_kit():
    stage = known_stage()
    assert p.mismatched(stage, 3, 3e-3, 15e-3) == p.mismatched(stage, 3, 3e-3, 15e-3)
    assert p.mismatched(stage, 3, 3e-3, 15e-3) != p.mismatched(stage, 4, 3e-3, 15e-3)

    drawn = [s for seed in range(300) for s in p.mismatched(stage, seed, 3e-3, 15e-3)]
    ratio = np.array([s.cs / s.cf for s in drawn]) / 1.4 - 1
    expected = p.UNIT_SIGMA * np.sqrt(1 / 7 + 1 / 5) / np.sqrt(2)
    assert np.std(ratio) == pytest.approx(expected, rel=0.1)
    offsets = np.array([s.offset for s in drawn]) - stage.offset
    assert np.std(offsets) == pytest.approx(3e-3, rel=0.1)

    first = [p.mismatched(stage, seed, 3e-3, 15e-3)[0] for seed in range(5)]
    assert all(s.hi == stage.hi and s.lo == stage.lo for s in first)
    later = np.array([p.mismatched(stage, seed, 3e-3, 15e-3)[3].hi for seed in range(300)]) - stage.hi
    assert np.std(later) == pytest.approx(15e-3, rel=0.12)


def test_a_mismatch_sample_keeps_its_measured_stage_and_shares_no_offset():
    stage = known_stage()
    samples = [p.mismatched(stage, seed, 3e-3, 15e-3, measured_first=True) for seed in range(400)]
    assert all(drawn[0] == stage for drawn in samples)
    offsets = np.array([[s.offset for s in drawn[1:]] for drawn in samples])
    assert np.mean(offsets) == pytest.approx(0.0, abs=3e-4)
    assert np.std(offsets) == pytest.approx(3e-3, rel=0.06)
    # stages 2 and 3 are independent
    assert abs(np.corrcoef(offsets[:, 0], offsets[:, 1])[0, 1]) < 0.15


def test_unit_sigma_is_the_kit_figure_for_a_3_um_unit():
    assert p.UNIT_SIGMA == pytest.approx(0.0047 / 3)
