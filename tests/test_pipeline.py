import numpy as np
import pytest

from gaincal import pipeline as p

INSIDE = 1.25e-3


def histogram_dnl(codes):
    counts = np.bincount(codes, minlength=256)
    inner = counts[1:255]
    return int(np.sum(counts == 0)), float(np.max(np.abs(inner / inner.mean() - 1)))


def exact_registers(pipe):
    dp, dm, gains = pipe.exact_coefficients()
    registers = {
        "dp": [p.to_fixed(value, p.D_FRAC, p.D_WIDTH) for value in dp],
        "dm": [p.to_fixed(value, p.D_FRAC, p.D_WIDTH) for value in dm],
        "g": [p.to_fixed(value, p.G_FRAC, p.G_WIDTH) for value in gains],
    }
    registers["s"] = p.scale_register(registers["g"])
    return registers


def spread_pipeline(seed):
    rng = np.random.default_rng(seed)
    return p.Pipeline([p.Stage(factor=p.settling_factor(gain)) for gain in rng.uniform(46, 54, p.STAGES)])


def test_ramp_at_50db_with_exact_coefficients():
    pipe = p.Pipeline.with_ota_gain(50)
    ramp = np.linspace(-p.VREF, p.VREF, 256 * 400)
    hi, lo, flash, _ = pipe.convert(ramp)
    dp, dm, gains = pipe.exact_coefficients()
    missing, dnl = histogram_dnl(p.output_code(p.reconstruct(hi, lo, flash, dp, dm), gains))
    assert missing == 0
    assert dnl <= 0.5
    missing, dnl = histogram_dnl(p.correct_fixed(hi, lo, flash, exact_registers(pipe)))
    assert missing == 0
    assert dnl <= 0.5


def test_ramp_at_50db_with_design_values_is_worse():
    pipe = p.Pipeline.with_ota_gain(50)
    ramp = np.linspace(-p.VREF, p.VREF, 256 * 400)
    _, exact = histogram_dnl(p.correct_fixed(*pipe.convert(ramp)[:3], exact_registers(pipe)))
    _, design = histogram_dnl(p.correct_fixed(*pipe.convert(ramp)[:3], p.design_registers()))
    assert design > exact + 0.1


@pytest.mark.parametrize("vin, code", [
    (0.5 * p.LSB, 128),
    (-0.5 * p.LSB, 127),
    (-p.VREF + 0.5 * p.LSB, 0),
    (p.VREF - 0.5 * p.LSB, 255),
    (-p.VREF + 1.5 * p.LSB, 1),
    (p.VREF - 1.5 * p.LSB, 254),
])
def test_code_mapping(vin, code):
    ideal = p.Pipeline()
    assert p.correct_fixed(*ideal.convert([vin])[:3], p.design_registers())[0] == code
    finite = p.Pipeline.with_ota_gain(50)
    dp, dm, gains = finite.exact_coefficients()
    hi, lo, flash, _ = finite.convert([vin])
    assert p.output_code(p.reconstruct(hi, lo, flash, dp, dm), gains)[0] == code
    assert p.correct_fixed(hi, lo, flash, exact_registers(finite))[0] == code


def test_estimator_on_exact_sums():
    gains = [p.to_fixed(value, p.G_FRAC, p.G_WIDTH) for value in (2.41, 2.38, 2.36, 2.39, 2.37, 2.35)]
    back = np.prod([value / 2 ** p.G_FRAC for value in gains[3:]])
    step_plus, step_minus = 15.3, 15.1
    middle = 0.37
    scale = 2 ** p.B_FRAC
    sums = [round((middle + step_plus / 2) * scale), round((middle - step_plus / 2) * scale),
            round((middle + step_minus / 2) * scale), round((middle - step_minus / 2) * scale)]
    dp, dm, gain, _ = p.estimate(3, gains, *sums)
    assert dp / 2 ** p.D_FRAC == pytest.approx(step_plus, abs=2 ** -p.D_FRAC)
    assert dm / 2 ** p.D_FRAC == pytest.approx(step_minus, abs=2 ** -p.D_FRAC)
    assert gain / 2 ** p.G_FRAC == pytest.approx(6 / 7 * (step_plus + step_minus) / 2 / back, rel=1e-4)


def test_estimator_clamps_swapped_settings():
    gains = p.design_registers()["g"]
    dp, dm, _, _ = p.estimate(6, gains, -100000, 100000, -100000, 100000)
    assert dp == 0 and dm == 0


def test_scale_of_design_gains():
    gains = p.design_registers()["g"]
    assert p.scale_register(gains) / 2 ** p.S_FRAC == pytest.approx(64 / 2.4 ** 6, rel=3e-5)
    assert p.estimate(1, gains, 0, 0, 0, 0)[3] == 2 ** p.S_WIDTH - 1


def test_estimator_keeps_design_step_for_clipped_stage_6():
    gains = p.design_registers()["g"]
    design = p.design_registers()["dp"][5]
    outer = 3 * 2 ** (p.B_FRAC - 1)
    low, high = -1.31 * 2 ** p.B_FRAC, 1.36 * 2 ** p.B_FRAC
    dp, dm, gain, _ = p.estimate(6, gains, outer, int(low), int(high), -outer)
    assert dp == design and dm == design
    assert gain / 2 ** p.G_FRAC == pytest.approx(6 / 7 * design / 2 ** p.D_FRAC, abs=2 ** -p.G_FRAC)
    # one sixty-fourth of a step inside the bin is a real average
    dp, dm, _, _ = p.estimate(6, gains, outer - 1024, int(low), int(high), -outer + 1024)
    assert dp / 2 ** p.D_FRAC == pytest.approx(1.5 - 1 / 64 + 1.31, abs=2 ** -p.D_FRAC)
    assert dm / 2 ** p.D_FRAC == pytest.approx(1.36 + 1.5 - 1 / 64, abs=2 ** -p.D_FRAC)
    # the other reading of each pair clipped
    dp, dm, _, _ = p.estimate(6, gains, int(high), -outer, outer, int(low))
    assert dp == design and dm == design
    # stages in front read the whole back end, which has no outer bin at 1.5 steps
    dp, dm, _, _ = p.estimate(5, gains, outer, int(low), int(high), -outer)
    assert dp / 2 ** p.D_FRAC == pytest.approx(2.81, abs=2 ** -p.D_FRAC)
    assert dm / 2 ** p.D_FRAC == pytest.approx(2.86, abs=2 ** -p.D_FRAC)


@pytest.mark.parametrize("stage", [0, 7])
def test_estimator_rejects_bad_stage(stage):
    with pytest.raises(p.PipelineError):
        p.estimate(stage, p.design_registers()["g"], 0, 0, 0, 0)


@pytest.mark.parametrize("inside", [INSIDE, -INSIDE])
def test_dither_resolves_reading_beside_threshold(inside):
    pipe = spread_pipeline(3)
    exact = exact_registers(pipe)
    vin = p.place_reading(pipe, 6, 0, 0, inside)
    level = p.flash_input(pipe, 6, 0, 0, vin) / p.FLASH_STEP
    order = p.abba(p.PAIRS)
    for dither, tolerance in ((p.calibration_dither(6), 0.05), (0.0, None)):
        inputs = (vin + p.triangle(2 * p.PAIRS, 64, dither / 2))[order == 0]
        hi, lo, flash, _ = pipe.convert(inputs, calibrate=(6, 0, 0))
        mean = np.mean(p.reconstruct_fixed(hi, lo, flash, exact["dp"], exact["dm"], first=7)) / 2 ** p.D_FRAC
        if tolerance is None:
            assert abs(mean - level) > 0.4
        else:
            assert abs(mean - level) < tolerance


def test_calibration_restores_linearity():
    ramp = np.linspace(-p.VREF, p.VREF, 256 * 200)
    for seed in range(3):
        pipe = spread_pipeline(seed)
        decisions = pipe.convert(ramp)[:3]
        missing, calibrated = histogram_dnl(p.correct_fixed(*decisions, p.calibrate_fixed(pipe)))
        _, design = histogram_dnl(p.correct_fixed(*decisions, p.design_registers()))
        assert missing == 0
        assert calibrated <= 0.5
        assert calibrated < design


OTA_OFFSET_SIGMA = 3.19e-3


def offset_pipeline(seed, offsets):
    rng = np.random.default_rng(seed)
    gains = rng.uniform(46, 54, p.STAGES)
    return p.Pipeline([p.Stage(factor=p.settling_factor(gain), offset=offset) for gain, offset in zip(gains, offsets)])


def offset_cases():
    cases = []
    for seed in range(3):
        rng = np.random.default_rng(200 + seed)
        drawn = np.clip(rng.normal(0, OTA_OFFSET_SIGMA, p.STAGES), -3 * OTA_OFFSET_SIGMA, 3 * OTA_OFFSET_SIGMA)
        cases.append((seed, list(drawn)))
    for sign in (1, -1):
        cases.append((3, [sign * 3 * OTA_OFFSET_SIGMA * (-1) ** index for index in range(p.STAGES)]))
    return cases


# offsets move the stage-6 readings (1.4 steps out, in the flash's open outer bins) toward the edge
# of the band in which one step of triangle still averages them exactly, so the bounds are 5% on a
# step and 3% on their spread and on a gain
@pytest.mark.parametrize("seed, offsets", offset_cases())
def test_calibration_with_ota_offsets(seed, offsets):
    pipe = offset_pipeline(seed, offsets)
    for stage in range(1, p.STAGES + 1):
        assert np.all(p.calibration_residues(pipe, stage) < p.VREF), stage
    registers = p.calibrate_fixed(pipe)
    dp, dm, gains = pipe.exact_coefficients()
    steps = np.concatenate([np.array(registers["dp"]) / dp, np.array(registers["dm"]) / dm]) / 2 ** p.D_FRAC
    assert np.all(np.abs(steps - 1) < 0.05)
    assert np.ptp(steps) < 0.03
    assert np.all(np.abs(np.array(registers["g"]) / 2 ** p.G_FRAC / gains - 1) < 0.03)
    ramp = np.linspace(-1.02 * p.VREF, 1.02 * p.VREF, 256 * 100)
    missing, dnl = histogram_dnl(p.correct_fixed(*pipe.convert(ramp)[:3], registers))
    assert missing == 0
    assert dnl <= 0.5


def test_same_sign_offsets_overrange_stage_6():
    pipe = offset_pipeline(0, [3 * OTA_OFFSET_SIGMA] * p.STAGES)
    assert p.calibration_residues(pipe, 6)[5] > p.VREF
    assert p.calibration_residues(offset_pipeline(0, [0.0] * p.STAGES), 6)[5] < 0.95 * p.VREF


def test_pass_state_gains_one():
    stage = p.Stage(factor=0.99, offset=2e-3)
    vin = np.array([-0.3, 0.1, 0.4])
    np.testing.assert_allclose(stage.residue(vin, 1, passing=True), 0.99 * (vin + p.OFFSET_GAIN * 2e-3))
    pipe = p.Pipeline()
    residues = pipe.trace(vin, calibrate=(3, 1, -1))[3]
    np.testing.assert_allclose(residues[:, 0], vin)
    np.testing.assert_allclose(residues[:, 1], vin)
    np.testing.assert_allclose(residues[:, 2], vin - 1.4 * p.VREF / 2 + 1.4 * p.VREF)


def test_calibration_dither_scales_with_stage():
    assert p.calibration_dither(6) == pytest.approx(0.25)
    assert p.calibration_dither(1) == pytest.approx(0.25 / 2.4 ** 5)
    inputs = p.calibration_inputs(4)
    assert np.ptp(inputs) == pytest.approx(0.25 / 2.4 ** 2, rel=0.05)
    assert abs(np.mean(inputs)) < 1e-12
    # a block that starts half a period later sees the triangle inverted
    np.testing.assert_allclose(p.calibration_inputs(4, first=32), -inputs, atol=1e-15)
    np.testing.assert_allclose(p.calibration_inputs(4, first=64), inputs)


@pytest.mark.xfail(strict=True, reason=(
    "stage 6's other reading sits at -1.77 flash steps, wholly in the bottom bin, so the estimator keeps "
    "the design step, 1% off D6, and that relative error reaches D1 as 2.9 steps; with no reading placed "
    "D1 is still 0.88 step off, because 64 readings of the triangle give D6 only to about 1.5%"))
@pytest.mark.parametrize("inside", [INSIDE, -INSIDE])
def test_estimator_with_readings_beside_threshold(inside):
    pipe = spread_pipeline(3)
    offsets = {stage: p.place_reading(pipe, stage, 0, 0, inside) for stage in range(1, p.STAGES + 1)}
    registers = p.calibrate_fixed(pipe, offsets=offsets)
    dp, dm, _ = pipe.exact_coefficients()
    assert np.all(np.abs(np.array(registers["dp"]) / 2 ** p.D_FRAC - dp) < 0.05)
    assert np.all(np.abs(np.array(registers["dm"]) / 2 ** p.D_FRAC - dm) < 0.05)


def test_shortened_product_against_full_precision():
    pipe = p.Pipeline.with_ota_gain(50)
    registers = exact_registers(pipe)
    hi, lo, flash, _ = pipe.convert(np.linspace(-p.VREF, p.VREF, 20000))
    x = p.reconstruct_fixed(hi, lo, flash, registers["dp"], registers["dm"])
    full = x * registers["s"] / 2.0 ** (p.D_FRAC + p.S_FRAC)
    codes = p.correct_fixed(hi, lo, flash, registers)
    inside = (full > -127) & (full < 126)
    level = 128 + full[inside]
    moved = codes[inside] != np.floor(level)
    # a code differs from the full-precision floor by one, and only within 0.05 LSB of its edge
    assert np.all(np.abs(codes[inside] - np.floor(level)) <= 1)
    assert np.all(np.abs(level[moved] - np.round(level[moved])) < 0.05)
    assert 0 < np.count_nonzero(moved) < 0.1 * np.count_nonzero(inside)


def test_serial_load_order():
    registers = p.design_registers()
    bits = p.serial_bits(registers)
    assert len(bits) == 12 * p.D_WIDTH + 6 * p.G_WIDTH + p.S_WIDTH
    first = int("".join(map(str, bits[:p.D_WIDTH])), 2)
    last = int("".join(map(str, bits[-p.S_WIDTH:])), 2)
    assert first == registers["dp"][0]
    assert last == registers["s"]


def test_coefficient_file_rejects_overflow(tmp_path):
    registers = p.design_registers()
    registers["g"][2] = 1 << p.G_WIDTH
    with pytest.raises(p.PipelineError):
        p.write_coefficients(tmp_path / "coefficients.hex", registers)
