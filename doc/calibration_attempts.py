#!/usr/bin/env python3
"""Figures of doc/calibration_attempts.rst, from the numpy twin of the engine.

Usage: python3 doc/calibration_attempts.py
Every attempt runs the twin's stage equations and estimator. An attempt that
the engine does not make is written here, not in gaincal/pipeline.py.
"""

import itertools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from gaincal import pipeline as p  # noqa: E402
from test_pipeline import (INSIDE, OTA_OFFSET_SIGMA, histogram_dnl, offset_cases, offset_pipeline,  # noqa: E402
                           spread_pipeline)

PASS = "pass"
FREE = "free"
CLIPPED_RULE = p.OUTER_BIN
DRAWS = 200


def trace(pipe, modes, vin):
    """Bits and residues with one mode a stage: PASS, FREE, ("cal", sign, d) or ("force", d)."""
    v = np.atleast_1d(np.asarray(vin, dtype=float)).copy()
    hi_bits = np.zeros((v.size, p.STAGES), dtype=int)
    lo_bits = np.zeros((v.size, p.STAGES), dtype=int)
    residues = np.zeros((v.size, p.STAGES))
    for index, (stage, mode) in enumerate(zip(pipe.stages, modes)):
        hi, lo = stage.decide(v)
        if mode == PASS:
            v = stage.residue(v, 0, passing=True)
        elif mode == FREE:
            v = stage.residue(v, hi + lo - 1)
        elif mode[0] == "cal":
            v = stage.residue(v, mode[2], mode[1])
        else:
            v = stage.residue(v, mode[1])
        hi_bits[:, index], lo_bits[:, index], residues[:, index] = hi, lo, v
    flash = np.stack([(v > threshold).astype(int) for threshold in pipe.flash_thresholds], axis=1)
    return hi_bits, lo_bits, flash, residues


def stage_modes(stage, setting, front=None):
    modes = [PASS] * (stage - 1) + [setting] + [FREE] * (p.STAGES - stage)
    for index, mode in (front or {}).items():
        modes[index - 1] = mode
    return modes


def triangle_inputs(stage, vin, count, steps, period, first):
    dither = steps * p.FLASH_STEP / 2.4 ** (p.STAGES - stage)
    return vin + p.triangle(count, period, dither / 2, first)


def readings(pipe, stage, setting, inputs, registers):
    hi, lo, flash, residues = trace(pipe, stage_modes(stage, setting), inputs)
    values = p.reconstruct_fixed(hi, lo, flash, registers["dp"], registers["dm"], first=stage + 1)
    return values, np.max(np.abs(residues))


def pair_sums(pipe, stage, pair, vin, registers, steps, period, pairs, first):
    """Sums of two settings in ABBA order over 2 * pairs conversions, in estimator format."""
    order = p.abba(pairs)
    inputs = triangle_inputs(stage, vin, 2 * pairs, steps, period, first)
    sums, largest = [], 0.0
    for slot, setting in enumerate(pair):
        values, peak = readings(pipe, stage, setting, inputs[order == slot], registers)
        sums.append(int(np.sum(values)) * (1 << (p.B_FRAC - p.D_FRAC)) // pairs)
        largest = max(largest, peak)
    return sums, largest


def engine_order(pipe, stage, vin, registers, steps=1.0, period=64, pairs=64):
    """The engine's four settings: slot 0 is d = 0 for both signs."""
    positive, peak_positive = pair_sums(pipe, stage, (("cal", 0, 0), ("cal", 0, 1)), vin, registers, steps,
                                        period, pairs, 0)
    negative, peak_negative = pair_sums(pipe, stage, (("cal", 1, 0), ("cal", 1, -1)), vin, registers, steps,
                                        period, pairs, 2 * pairs)
    return positive + negative[::-1], max(peak_positive, peak_negative)


def pass_referenced(pipe, stage, vin, registers, steps=1.0, period=64, pairs=64):
    """Half steps against the stage's own pass reading, on the side of zero away from the offset.

    64 pass conversions give the side. (pass, X) pairs then follow in ABBA order,
    with X = (0, +1) and (1, 0) at s - h when the pass reading is at or above
    zero, else (0, 0) and (1, -1) at s + h. A step is twice its half step, which
    holds while the calibration taps sit exactly halfway to the references.
    """
    probe, peak = readings(pipe, stage, PASS, triangle_inputs(stage, vin, 64, steps, period, 0), registers)
    if np.mean(probe) >= 0:
        plus, minus = ("cal", 0, 1), ("cal", 1, 0)
    else:
        plus, minus = ("cal", 0, 0), ("cal", 1, -1)
    first, second = (pair_sums(pipe, stage, (PASS, setting), vin, registers, steps, period, pairs, start)
                     for setting, start in ((plus, 64), (minus, 64 + 2 * pairs)))
    if np.mean(probe) >= 0:
        sums = [2 * first[0][0], 2 * first[0][1], 2 * second[0][0], 2 * second[0][1]]
    else:
        sums = [2 * first[0][1], 2 * first[0][0], 2 * second[0][1], 2 * second[0][0]]
    return sums, max(peak, first[1], second[1])


def calibrate(pipe, offsets, measure, rule=True, **options):
    """Stage 6 back to 1; without the rule a clipped stage-6 pair is averaged as it reads."""
    p.OUTER_BIN = CLIPPED_RULE if rule else 1 << 40
    registers = p.design_registers()
    largest = 0.0
    fired = False
    try:
        for stage in range(p.STAGES, 0, -1):
            sums, peak = measure(pipe, stage, offsets.get(stage, 0.0), registers, **options)
            largest = max(largest, peak)
            fired |= stage == p.STAGES and (CLIPPED_RULE in (sums[0], sums[2])
                                            or -CLIPPED_RULE in (sums[1], sums[3]))
            dp, dm, gain, scale = p.estimate(stage, registers["g"], *sums)
            registers["dp"][stage - 1], registers["dm"][stage - 1], registers["g"][stage - 1] = dp, dm, gain
            if stage == 1:
                registers["s"] = scale
    finally:
        p.OUTER_BIN = CLIPPED_RULE
    return registers, largest, fired


def figures(pipe, registers, largest, fired):
    dp, dm, gains = pipe.exact_coefficients()
    exact = np.concatenate([dp, dm])
    errors = np.concatenate([registers["dp"], registers["dm"]]) / 2 ** p.D_FRAC - exact
    gain_errors = np.array(registers["g"]) / 2 ** p.G_FRAC / gains - 1
    ramp = np.linspace(-1.02 * p.VREF, 1.02 * p.VREF, 256 * 100)
    missing, dnl = histogram_dnl(p.correct_fixed(*pipe.convert(ramp)[:3], registers))
    return {"residue": largest, "step": np.max(np.abs(errors)), "step_relative": np.max(np.abs(errors / exact)),
            "d6": max(abs(errors[5]), abs(errors[11])), "gain": np.max(np.abs(gain_errors)),
            "missing": missing, "dnl": dnl, "fired": fired}


def worst(rows):
    return {key: max(row[key] for row in rows) for key in rows[0]}


def same_sign(measure, **options):
    pipe = offset_pipeline(0, [3 * OTA_OFFSET_SIGMA] * p.STAGES)
    return figures(pipe, *calibrate(pipe, {}, measure, **options))


def beside_threshold(measure, **options):
    rows = []
    for inside in (INSIDE, -INSIDE):
        pipe = spread_pipeline(3)
        offsets = {stage: p.place_reading(pipe, stage, 0, 0, inside) for stage in range(1, p.STAGES + 1)}
        rows.append(figures(pipe, *calibrate(pipe, offsets, measure, **options)))
    return worst(rows)


def clear_of_thresholds(measure, **options):
    pipe = spread_pipeline(3)
    return figures(pipe, *calibrate(pipe, {}, measure, **options))


def test_cases(measure, **options):
    rows = [figures(pipe, *calibrate(pipe, {}, measure, **options))
            for pipe in [offset_pipeline(seed, offsets) for seed, offsets in offset_cases()]
            + [spread_pipeline(seed) for seed in range(3)]]
    return worst(rows)


def random_draws(measure, **options):
    """Offsets drawn with the OTA's sigma, clipped at 3 sigma, and OTA gains of 46 to 54 dB."""
    rng = np.random.default_rng(7)
    rows = []
    for draw in range(DRAWS):
        offsets = np.clip(rng.normal(0, OTA_OFFSET_SIGMA, p.STAGES), -3 * OTA_OFFSET_SIGMA, 3 * OTA_OFFSET_SIGMA)
        pipe = offset_pipeline(1000 + draw, offsets)
        rows.append(figures(pipe, *calibrate(pipe, {}, measure, **options)))
    relative = np.array([row["step_relative"] for row in rows])
    return {"fired": sum(row["fired"] for row in rows), "median": np.median(relative),
            "p95": np.percentile(relative, 95), "worst": relative.max(), "dnl": max(row["dnl"] for row in rows)}


def front_settings():
    """Largest residue while stage 6 calibrates, for every setting of stages 4 and 5."""
    pipe = offset_pipeline(0, [3 * OTA_OFFSET_SIGMA] * p.STAGES)
    choices = [PASS, ("cal", 0, 0), ("cal", 0, 1), ("cal", 1, -1), ("cal", 1, 0), ("force", -1), ("force", 0),
               ("force", 1)]
    inputs = triangle_inputs(6, 0.0, 128, 1.0, 64, 0)
    results = {}
    for fourth, fifth in itertools.product(choices, choices):
        largest = 0.0
        for setting in (("cal", 0, 0), ("cal", 0, 1), ("cal", 1, -1), ("cal", 1, 0)):
            residues = trace(pipe, stage_modes(6, setting, {4: fourth, 5: fifth}), inputs)[3]
            largest = max(largest, np.max(np.abs(residues)))
        results[(fourth, fifth)] = largest
    return results


def show(name, row):
    print(f"  {name:46s} residue {row['residue']:.3f} V, worst step {row['step']:.3f} "
          f"({100 * row['step_relative']:.1f}%), D6 {row['d6']:.3f}, gain {100 * row['gain']:.2f}%, "
          f"missing {row['missing']}, DNL {row['dnl']:.2f}")


def main():
    print("stage-6 readings of the engine's four settings at zero input, flash steps (spread pipeline 3)")
    pipe = spread_pipeline(3)
    for setting in (("cal", 0, 0), ("cal", 0, 1), ("cal", 1, -1), ("cal", 1, 0)):
        level = trace(pipe, stage_modes(6, setting), [0.0])[3][0, -1] / p.FLASH_STEP
        print(f"  {setting}: {level:+.3f}")
    for inside in (INSIDE, -INSIDE):
        vin = p.place_reading(pipe, 6, 0, 0, inside)
        levels = [trace(pipe, stage_modes(6, setting), [vin])[3][0, -1] / p.FLASH_STEP
                  for setting in (("cal", 0, 0), ("cal", 0, 1))]
        print(f"  placed {1e3 * inside:+.2f} mV: input {1e3 * vin:+.1f} mV, readings {levels[0]:+.3f} "
              f"and {levels[1]:+.3f}")

    print("calibration_offset_range: offsets of 3 sigma of one sign in all six stages")
    show("engine before the clipped-pair rule", same_sign(engine_order, rule=False))
    show("engine with the rule", same_sign(engine_order))
    for steps in (0.0, 0.5, 0.75, 1.25):
        show(f"triangle of {steps} step", same_sign(engine_order, steps=steps))
    settings = front_settings()
    best = min(settings, key=settings.get)
    print(f"  stages 4 and 5 in all pass: residue {settings[(PASS, PASS)]:.3f} V, best of {len(settings)} "
          f"settings {best}: {settings[best]:.3f} V")
    show("pass-referenced half steps", same_sign(pass_referenced))

    print("estimator_beside_threshold: readings 1.25 mV inside a flash threshold, bound 0.05 step")
    show("engine before the clipped-pair rule", beside_threshold(engine_order, rule=False))
    show("engine with the rule", beside_threshold(engine_order))
    for steps in (1.25, 1.5, 2.0):
        show(f"triangle of {steps} step", beside_threshold(engine_order, steps=steps))
    show("64 pairs over a 128-conversion period", beside_threshold(engine_order, period=128))
    show("256 pairs over a 256-conversion period", beside_threshold(engine_order, pairs=256, period=256))
    show("pass-referenced half steps", beside_threshold(pass_referenced))
    show("no reading placed", clear_of_thresholds(engine_order))

    print("offset cases of tests/test_pipeline.py and spread pipelines 0 to 2, worst of eight")
    show("engine before the clipped-pair rule", test_cases(engine_order, rule=False))
    show("engine with the rule", test_cases(engine_order))
    show("pass-referenced half steps", test_cases(pass_referenced))

    print(f"{DRAWS} random offset draws, relative error of the worst step register")
    for name, options in (("before the rule", {"rule": False}), ("with the rule", {})):
        draws = random_draws(engine_order, **options)
        print(f"  {name:46s} clipped stage-6 pairs in {draws['fired']} draws, median {100 * draws['median']:.2f}%, "
              f"95th percentile {100 * draws['p95']:.2f}%, worst {100 * draws['worst']:.2f}%, "
              f"DNL {draws['dnl']:.2f}")


if __name__ == "__main__":
    main()
