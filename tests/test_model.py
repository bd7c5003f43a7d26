import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import ENGINE, ROOT

from gaincal import model, pipeline, spectrum

MODEL = ["model/model_comparator.sv", "model/model_stage.sv", "model/model_flash.sv", "model/model_adc.sv"]
CASES = ROOT / "tests/cases"
SAMPLE_DELAY = model.PERIOD / 2 - 3e-9


def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
                           *[str(ROOT / source) for source in sources]], capture_output=True, text=True)
    messages = done.stdout + done.stderr
    assert done.returncode == 0, messages
    # the engine's own messages belong to its tests
    own = [str(ROOT / source) for source in sources if "rtl/" not in source]
    assert not [line for line in messages.splitlines() if any(path in line for path in own)], messages
    return image


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return {
        "adc": build(folder, "model_tb", [*MODEL, *ENGINE, "benches/phase_source.sv", "benches/model_tb.sv"]),
        "stage": build(folder, "model_stage_tb", [*MODEL, "tests/model_stage_tb.sv"]),
    }


def twin(parameters):
    stages = [pipeline.Stage(factor=stage.cf / stage.denominator(), ratio=stage.cs / stage.cf,
                             threshold_hi=stage.hi, threshold_lo=stage.lo) for stage in parameters.stages]
    return pipeline.Pipeline(stages, (parameters.flash_lo, parameters.flash_mid, parameters.flash_hi))


# whole converter

def test_nominal_sndr_and_dnl(images, tmp_path):
    nominal = model.nominal()
    exact = model.run(tmp_path / "exact", nominal, image=images["adc"], coefficients=model.exact_registers(nominal),
                      sine=True, ramp=True)
    design = model.run(tmp_path / "design", nominal, image=images["adc"], sine=True, ramp=True)
    exact_sndr = spectrum.sndr_db(exact["sine"])
    assert 47.8 < exact_sndr < 49.9
    assert spectrum.dnl_lsb(exact["ramp"]) < 0.5
    assert spectrum.sndr_db(design["sine"]) < exact_sndr - 0.2


def test_calibration_from_design_registers(images, tmp_path):
    records = model.run(tmp_path, model.nominal(), image=images["adc"], uncal=True, calibrate=True, sine=True,
                        ramp=True)
    calibrated = spectrum.sndr_db(records["sine"])
    assert 47.8 < calibrated < 49.9
    assert calibrated > spectrum.sndr_db(records["uncal"]) + 0.1
    assert spectrum.dnl_lsb(records["ramp"]) < 0.5


def test_calibration_with_three_sigma_offsets(images, tmp_path):
    # 3 sigma of the 3.19 mV OTA offset limit, alternating in sign from stage to stage
    offsets = [3 * 3.19e-3 * sign for sign in (1, -1, 1, -1, 1, -1)]
    parameters = model.with_offsets(model.nominal(), offsets)
    records = model.run(tmp_path, parameters, image=images["adc"], calibrate=True, sine=True, ramp=True)
    assert spectrum.sndr_db(records["sine"]) > 46
    assert spectrum.dnl_lsb(records["ramp"]) < 0.5


def test_codes_match_numpy_twin(images, tmp_path):
    nominal = model.nominal()
    skip, count = 10, 600
    records = model.run(tmp_path, nominal, image=images["adc"], uncal=True, sine_count=count, sine_skip=skip)
    times = (skip + np.arange(count)) * model.PERIOD + SAMPLE_DELAY
    vin = nominal.vref * 10 ** (-1 / 20) * np.sin(2 * np.pi * model.coherent_frequency(count) * times)
    hi, lo, flash, _ = twin(nominal).convert(vin)
    expected = pipeline.correct_fixed(hi, lo, flash, pipeline.design_registers())
    np.testing.assert_array_equal(records["uncal"], expected)


def test_calibrated_codes_match_numpy_twin(images, tmp_path):
    # the record starts at a fixed conversion, after the calibration has ended
    nominal = model.nominal()
    skip, count = 3000, 600
    records = model.run(tmp_path, nominal, image=images["adc"], calibrate=True, sine=True, sine_count=count,
                        sine_skip=skip)
    took = int(re.search(r"calibration took (\d+) conversions", (tmp_path / "model.log").read_text()).group(1))
    assert took < skip - 10
    times = (skip + np.arange(count)) * model.PERIOD + SAMPLE_DELAY
    vin = nominal.vref * 10 ** (-1 / 20) * np.sin(2 * np.pi * model.coherent_frequency(count) * times)
    hi, lo, flash, _ = twin(nominal).convert(vin)
    expected = pipeline.correct_fixed(hi, lo, flash, pipeline.calibrate_fixed(twin(nominal)))
    np.testing.assert_array_equal(records["sine"], expected)


def test_exact_registers_match_numpy_twin():
    parameters = model.nominal()
    parameters.stages[2] = replace(parameters.stages[2], cs=150e-15, ota_gain=300.0)
    dp, dm, gains = twin(parameters).exact_coefficients()
    registers = model.exact_registers(parameters)
    assert registers["dp"] == [pipeline.to_fixed(value, pipeline.D_FRAC, pipeline.D_WIDTH) for value in dp]
    assert registers["dm"] == registers["dp"]
    assert registers["g"] == [pipeline.to_fixed(value, pipeline.G_FRAC, pipeline.G_WIDTH) for value in gains]


# one stage against its equations

SETTINGS = {
    "d -1": (1, 0, 0, 0, 0),
    "d 0": (1, 0, 1, 0, 0),
    "d +1": (1, 1, 1, 0, 0),
    "pass": (1, 1, 0, 0, 0),
    "pass over cal": (1, 1, 0, 1, 1),
    "converts": (0, 0, 0, 0, 0),
    "cal 0": (0, 0, 0, 1, 0),
    "cal 1": (0, 0, 0, 1, 1),
    "cal 0 d +1": (1, 1, 1, 1, 0),
    "cal 1 d -1": (1, 0, 0, 1, 1),
}
INPUTS = (-0.41, -0.2, -0.05, 0.1, 0.16, 0.37)


def odd_stage():
    return model.StageParameters(cs=150e-15, cf=95e-15, cp=70e-15, ota_gain=300.0, vrefp=0.52, vrefn=0.47,
                                 caltap=0.26, offset=2e-3, hi=0.14, lo=-0.16, tau=20e-9)


def expected_residue(stage, vin, setting):
    enable, high, low, calibrate, sign = setting
    passing = enable and high and not low
    if not enable:
        d = int(vin > stage.hi) + int(vin > stage.lo) - 1
    else:
        d = 0 if passing else high + low - 1
    if passing:
        vs = 0.0
    elif calibrate:
        vs = -stage.caltap if sign else stage.caltap
    else:
        vs = vin
    return stage.residue(vin, d, vs)


def run_stage(image, folder, parameters, lines):
    model.write_parameters(folder / "params.txt", parameters)
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["vvp", "-n", str(image), f"+params:{folder / 'params.txt'}",
                           f"+stimulus:{folder / 'stimulus.txt'}", f"+result:{folder / 'result.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout + done.stderr
    result = np.loadtxt(folder / "result.txt", ndmin=2)
    assert result.shape == (len(lines), 4)
    return result


def test_stage_residue_follows_charge_equation(images, tmp_path):
    parameters = model.nominal()
    parameters.stages[0] = stage = odd_stage()
    cases = [(vin, setting) for setting in SETTINGS.values() for vin in INPUTS]
    result = run_stage(images["stage"], tmp_path, parameters,
                       [f"{vin:.6f} {' '.join(map(str, setting))}" for vin, setting in cases])
    expected = np.array([expected_residue(stage, vin, setting) for vin, setting in cases])
    np.testing.assert_allclose(result[:, 0], expected, rtol=1e-12, atol=1e-12)
    vin = np.array([case[0] for case in cases])
    np.testing.assert_array_equal(result[:, 1], vin > stage.hi)
    np.testing.assert_array_equal(result[:, 2], vin > stage.lo)
    assert np.all(result[:, 3] == 0)


def test_stage_noise_is_seeded_and_input_referred(images, tmp_path):
    parameters = model.nominal()
    parameters.stages[0] = stage = replace(odd_stage(), noise=1e-3)
    lines = ["0.1 1 0 1 0 0"] * 400
    first = run_stage(images["stage"], tmp_path, parameters, lines)
    again = run_stage(images["stage"], tmp_path, parameters, lines)
    np.testing.assert_array_equal(first[:, 0], again[:, 0])
    quiet = expected_residue(stage, 0.1, (1, 0, 1, 0, 0))
    referred = (first[:, 0] - quiet) / (quiet - expected_residue(stage, 0.0, (1, 0, 1, 0, 0))) * 0.1
    assert np.std(referred) == pytest.approx(1e-3, rel=0.15)
    assert abs(np.mean(referred)) < 2e-4


# files

def test_parameter_file_round_trip(tmp_path):
    assert model.read_parameters(CASES / "model_params_nominal.txt") == model.nominal()
    parameters = model.with_offsets(model.nominal(), [3e-3, -3e-3, 3e-3, -3e-3, 3e-3, -3e-3])
    model.write_parameters(tmp_path / "params.txt", parameters)
    assert model.read_parameters(tmp_path / "params.txt") == parameters


@pytest.mark.parametrize("case, reason", [("missing", "has no stage4_cp"), ("unknown", "unknown key stage7_cs"),
                                          ("garbled", "501.2x is not a number"), ("repeated", "repeats stage1_offset")])
def test_bad_parameter_file_fails(images, tmp_path, case, reason):
    path = CASES / f"model_params_{case}.txt"
    with pytest.raises(model.ModelError):
        model.read_parameters(path)
    with pytest.raises(model.ModelError, match=reason):
        model.run(tmp_path, path, image=images["adc"], ramp=True, ramp_count=100)


def test_short_coefficient_file_fails(images, tmp_path):
    done = subprocess.run(["vvp", "-n", str(images["adc"]), f"+params:{CASES / 'model_params_nominal.txt'}",
                           f"+coefficients:{CASES / 'model_coefficients_short.hex'}",
                           f"+ramp_out:{tmp_path / 'ramp.txt'}", "+ramp_count:100"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "has 18 words, not 19" in done.stdout


def test_missing_image_fails(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.run(tmp_path, model.nominal(), image=tmp_path / "none.vvp", ramp=True)


def test_relative_folder(images, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    records = model.run("relative", model.nominal(), image=images["adc"], coefficients=pipeline.design_registers(),
                        ramp=True, ramp_count=100)
    assert records["ramp"][0] == 0 and records["ramp"][-1] == 255
