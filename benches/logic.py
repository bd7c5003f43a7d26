#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gaincal import model, pipeline  # noqa: E402

MODEL = ["model/model_comparator.sv", "model/model_stage.sv", "model/model_flash.sv", "model/model_adc.sv"]
ENGINE = ["rtl/gaincal_engine.sv", "rtl/gaincal_coefficients.sv", "rtl/gaincal_correction.sv",
          "rtl/gaincal_estimator.sv", "rtl/gaincal_divider.sv"]
OTA_OFFSET_SIGMA = 3.19e-3
# a register may be this far from its exact value, and every Dp and Dm must share one scale within SPREAD.
# The stage-6 readings lie 1.4 steps out, near the edge of the band in which one step of triangle
# averages them exactly, so offsets leave a few percent there, which the stages in front inherit
TOLERANCE = 0.06
SPREAD = 0.05
# inputs this close to a threshold at any stage are left out of the cases
MARGIN = 1e-6
# vvp runs are limited by the bench's own conversion count; this only stops a hung process
RUN_LIMIT = 600


class BenchError(RuntimeError):
    pass


def compile_bench(run, top, sources):
    image = run / f"{top}.vvp"
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", top, "-o", str(image),
                           *[str(ROOT / source) for source in sources]], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"{top} does not compile: {(done.stdout + done.stderr).strip()[-600:]}")
    return image


def simulate(run, name, image, *plusargs):
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=run, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp did not finish") from None
    output = done.stdout + done.stderr
    (run / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"\b(fatal|error)\b", output, re.I):
        raise BenchError(f"{name}: vvp failed ({done.returncode}): {output.strip()[-600:]}")
    return output


def summary(name, output, key):
    found = re.findall(rf"^\w+: {key} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: no summary line '{key} = N'")
    return int(found[0])


def ideal_parameters():
    stage = model.StageParameters(cs=140e-15, cf=100e-15, cp=0.0, ota_gain=1e9)
    return replace(model.nominal(), stages=[replace(stage) for _ in range(pipeline.STAGES)])


def short_gain(short):
    """OTA gain that leaves a nominal stage's residue gain `short` below 2.4."""
    ratio = (140e-15 + 100e-15 + 60e-15) / 100e-15
    return ratio * (1 - short) / short


def calibration_sets():
    """Parameter sets with known errors: gains 1 to 2% short, unequal references, OTA offsets of 3 sigma."""
    shorts = np.linspace(0.01, 0.02, pipeline.STAGES)
    alternating = [3 * OTA_OFFSET_SIGMA * (-1) ** index for index in range(pipeline.STAGES)]
    rng = np.random.default_rng(31)
    drawn = np.clip(rng.normal(0, OTA_OFFSET_SIGMA, pipeline.STAGES), -3 * OTA_OFFSET_SIGMA, 3 * OTA_OFFSET_SIGMA)
    sets = {}
    sets["rising"] = [model.StageParameters(ota_gain=short_gain(short), vrefp=0.505, vrefn=0.495, offset=offset)
                      for short, offset in zip(shorts, alternating)]
    sets["falling"] = [model.StageParameters(ota_gain=short_gain(short), vrefp=0.494, vrefn=0.506, offset=-offset)
                       for short, offset in zip(shorts[::-1], alternating)]
    sets["mismatched"] = [model.StageParameters(cs=141e-15, ota_gain=short_gain(0.015), vrefn=0.49, offset=offset,
                                                hi=0.15 + 0.02 * (-1) ** index, lo=-0.15 + 0.02 * (-1) ** index)
                          for index, offset in enumerate(drawn)]
    # equal references, which the twin can express, so its calibration must match bit for bit
    sets["twin"] = [model.StageParameters(ota_gain=short_gain(short), offset=offset)
                    for short, offset in zip(shorts, drawn)]
    return {name: replace(model.nominal(), stages=stages) for name, stages in sets.items()}


def twin(parameters):
    for stage in parameters.stages:
        if stage.vrefp != parameters.vref or stage.vrefn != parameters.vref or stage.caltap != parameters.vref / 2:
            raise BenchError("the twin needs references equal to vref and ladder taps at vref/2")
    stages = [pipeline.Stage(factor=stage.cf / stage.denominator(), ratio=stage.cs / stage.cf,
                             threshold_hi=stage.hi, threshold_lo=stage.lo, offset=stage.offset,
                             offset_gain=(stage.cs + stage.cf + stage.cp) / stage.cf) for stage in parameters.stages]
    return pipeline.Pipeline(stages, (parameters.flash_lo, parameters.flash_mid, parameters.flash_hi))


def engine_registers(name, output):
    found = {"dp": [], "dm": [], "g": []}
    for k, item, value in re.findall(r"^logic_tb: stage (\d) +(dp|dm|g) (\d+) exact", output, re.M):
        found[item].append(int(value))
    scale = re.findall(r"^logic_tb: scale (\d+)$", output, re.M)
    starts = {int(k): int(n) for k, n in re.findall(r"^logic_tb: stage (\d) first sample (\d+)$", output, re.M)}
    if any(len(values) != pipeline.STAGES for values in found.values()) or len(scale) != 1 or len(starts) != 6:
        raise BenchError(f"{name}: the calibrated registers are not all printed")
    found["s"] = int(scale[0])
    return found, starts


def clear_of_thresholds(pipe, inputs):
    hi, lo, flash, residues = pipe.trace(inputs)
    stage_inputs = np.column_stack([inputs, residues[:, :-1]])
    thresholds = [[stage.threshold_hi, stage.threshold_lo] for stage in pipe.stages]
    near = np.zeros(len(inputs), dtype=bool)
    for index, pair in enumerate(thresholds):
        for threshold in pair:
            near |= np.abs(stage_inputs[:, index] - threshold) < MARGIN
    for threshold in pipe.flash_thresholds:
        near |= np.abs(residues[:, -1] - threshold) < MARGIN
    return inputs[~near]


def write_cases(path, inputs, codes):
    path.write_text("".join(f"{level:.12f} {code}\n" for level, code in zip(inputs, codes)))


def random_registers(rng):
    design = pipeline.design_registers()
    registers = {
        "dp": [int(value * rng.uniform(0.9, 1.1)) for value in design["dp"]],
        "dm": [int(value * rng.uniform(0.9, 1.1)) for value in design["dm"]],
        "g": [int(value * rng.uniform(0.97, 1.03)) for value in design["g"]],
    }
    registers["s"] = pipeline.scale_register(registers["g"])
    return registers


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    logic = compile_bench(run, "logic_tb", [*MODEL, *ENGINE, "benches/phase_source.sv", "benches/logic_tb.sv"])
    reset = compile_bench(run, "reset_tb", ["benches/reset_tb.sv", *ENGINE])

    failures = 0
    checks = 0

    def bench(name, parameters, *plusargs):
        nonlocal failures, checks
        model.write_parameters(run / f"{name}_params.txt", parameters)
        output = simulate(run, name, logic, f"+params:{run / (name + '_params.txt')}", *plusargs)
        count = summary(name, output, "failures")
        failures += count
        checks += summary(name, output, "checks")
        print(f"{name}_failures = {count}")
        return output

    # codes at mid-scale and half an LSB inside each end, design registers, ideal stages
    ideal = ideal_parameters()
    lsb = 2 * ideal.vref / 256
    write_cases(run / "ends.txt", [0.5 * lsb, -0.5 * lsb, -ideal.vref + 0.5 * lsb, ideal.vref - 0.5 * lsb],
                [128, 127, 0, 255])
    bench("ends", ideal, f"+cases:{run / 'ends.txt'}")

    # a loaded coefficient set against the twin's correction
    rng = np.random.default_rng(17)
    registers = random_registers(rng)
    pipeline.write_coefficients(run / "loaded.hex", registers)
    pipe = twin(ideal)
    inputs = clear_of_thresholds(pipe, rng.uniform(-1.02, 1.02, 300) * ideal.vref)
    codes = pipeline.correct_fixed(*pipe.convert(inputs)[:3], registers)
    write_cases(run / "loaded.txt", inputs, codes)
    bench("loaded", ideal, f"+coefficients:{run / 'loaded.hex'}", f"+cases:{run / 'loaded.txt'}")

    # calibration on parameter sets with known errors
    for name, parameters in calibration_sets().items():
        exact = model.exact_registers(parameters)
        (run / f"{name}_exact.txt").write_text("".join(
            f"{exact['dp'][k]} {exact['dm'][k]} {exact['g'][k]}\n" for k in range(pipeline.STAGES)))
        output = bench(name, parameters, f"+calibrate:{run / (name + '_exact.txt')}",
                       f"+tolerance:{TOLERANCE}", f"+spread:{SPREAD}")
        ratios = [float(value) for value in re.findall(r"ratio (\d+\.\d+)$", output, re.M)]
        if len(ratios) != 3 * pipeline.STAGES:
            raise BenchError(f"{name}: {len(ratios)} register ratios printed")
        print(f"{name}_worst_ratio_error = {max(abs(ratio - 1) for ratio in ratios):.5f}")

    # the twin, given the conversion at which each stage's measurement began, finds the same registers
    found, starts = engine_registers("twin", output)
    expected = pipeline.calibrate_fixed(twin(parameters), first=starts)
    mismatches = sum(int(a != b) for key in ("dp", "dm", "g") for a, b in zip(found[key], expected[key]))
    mismatches += int(found["s"] != expected["s"])
    checks += 3 * pipeline.STAGES + 1
    failures += mismatches
    print(f"twin_mismatches = {mismatches}")

    # the first valid code after calibration is the twin's code for that conversion's input
    first = re.findall(r"^logic_tb: first valid code (\d+) for input (\S+)$", output, re.M)
    if len(first) != 1:
        raise BenchError("twin: no first valid code after calibration")
    code, level = int(first[0][0]), float(first[0][1])
    pipe = twin(parameters)
    if clear_of_thresholds(pipe, np.array([level])).size != 1:
        raise BenchError(f"twin: input {level} of the first valid code lies on a threshold")
    expected_code = int(pipeline.correct_fixed(*pipe.convert([level])[:3], expected)[0])
    checks += 1
    failures += int(code != expected_code)
    print(f"twin_first_code = {code}")
    print(f"twin_first_code_expected = {expected_code}")

    # cal_start held, coef_load held over the end of calibration, cal_start on a load's last edge
    bench("handshakes", ideal, f"+handshakes:{run / 'loaded.hex'}")

    output = simulate(run, "reset", reset)
    unknown = summary("reset", output, "unknown_outputs")

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, pipeline.PipelineError, KeyError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
