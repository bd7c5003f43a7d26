#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gaincal import model, parameters, pipeline, power, sinefit, stagefit, waveform  # noqa: E402

PERIOD = 142.857e-9
HALF = PERIOD / 2
GAP = 2e-9
EARLY = 1e-9
EDGE = 0.3e-9
VCM = 0.85
VREF = 0.5
WARMUP = 2
# the common mode takes about five conversions to settle at ss_hot
STAGE_WARMUP = 6
RANGE = 0.8
CONVERSIONS = 32
MAX_STEP = "5n"
# klu gave the same time steps and waveforms within 20 uV in about 40% less time; it breaks .noise, which these decks do not run.
# Damped trapezoidal steps (xmu 0.3) take out the ringing of plain ones: on the model's block bench at tt the gain, DAC
# steps and thresholds came within 0.02%, 22 uV and 0 of a run at reltol 1e-4 and trtol 1, against 0.35%, 1 mV and 0.2 mV
SOLVER = ".options klu xmu=0.3"
# the stage bench forces every decision, so no comparator has to resolve a small overdrive, and trtol 20 took 30% fewer
# iterations; on the block bench at ss_cold, whose ramp does need them, it turned two decisions at 10 mV overdrive
STAGE_SOLVER = ".options klu xmu=0.3 trtol=20"
# any XSPICE instance makes ngspice take trtol from xtrtol, 1 unless set, which doubled the converter's time points;
# 7 is the trtol of every other deck
CONVERTER_SOLVER = ".options klu xmu=0.3 xtrtol=7"
LATENCY = 5
SINE_FREQUENCY = 656.25e3
SINE_AMPLITUDE = 10 ** (-1 / 20) * VREF
STAGES = stagefit.STAGES
FORCE_LINES = ("fe", "fh", "fl", "ce", "cs")
# the model of model_agree takes each stage's fitted gain, steps and offset; how the gain splits
# between cs, cp and the OTA's gain leaves its residues unchanged, so these two are the ota
# bench's figures at tt on the extracted core
AGREE_OTA_GAIN = 10 ** (57.4 / 20)
AGREE_CP = 178e-15


class BenchError(RuntimeError):
    pass


def sample_time(stage, conversion):
    """Moment the stage's top plates open for a conversion; stage 7 is the flash."""
    return (2 * conversion + stage - 1) * HALF + HALF - GAP - EARLY


def step_source(name, node, levels, times, resistance):
    """PWL source holding levels[i] from times[i] on, through a series resistor."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    text = " ".join(f"{t:.4e} {v:.6g}" for t, v in points)
    return [f"v{name} {node}_board 0 pwl({text})", f"r{name} {node}_board {node} {resistance}"]


def input_sources(levels, times):
    plus = [VCM + level / 2 for level in levels]
    minus = [VCM - level / 2 for level in levels]
    return step_source("inp", "vinp", plus, times, 50) + step_source("inn", "vinn", minus, times, 50)


def deck(title, body):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/stage.sp",
        f".include {ROOT}/spice/flash.sp",
        f".include {ROOT}/spice/adc.sp",
        f".include {ROOT}/benches/adc_fixture.sp",
    ]
    return "\n".join(lines + body + [".end", ""])


def simulate(run, name, text):
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = run / f"{name}.sp"
    path.write_text(text)
    log = run / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=run, stdout=output, stderr=subprocess.STDOUT)
    messages = [line for line in log.read_text().splitlines()
                if re.search(r"\berror\b|timestep too small|simulation interrupted|aborted", line, re.I)]
    if result.returncode != 0 or messages:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(messages[:3])}")


def stage_bench(run, vdd):
    """Gain, DAC steps and offset of every stage from forced conversions at dc inputs.

    Each planned conversion forces two adjacent stages and puts the others in pass,
    which also gives every stage its pass check. Two conversions in calibration mode
    follow, one for each cal_sign, with the stages alternating d = 0 and the forced d
    that brings the residue back.
    """
    inputs, decisions = stagefit.plan()
    pattern = np.array([0, 1] * (STAGES // 2))
    planned = np.arange(STAGE_WARMUP, STAGE_WARMUP + len(inputs))
    calibration = planned[-1] + 1 + np.arange(2)
    conversions = calibration[-1] + 1
    levels = np.concatenate([np.zeros(STAGE_WARMUP), inputs, np.zeros(2)]) * VREF
    forced = np.vstack([np.zeros((STAGE_WARMUP, STAGES), dtype=int), decisions, pattern, -pattern])
    calibrating = np.zeros(conversions)
    calibrating[calibration] = 1
    sign = np.zeros(conversions)
    sign[calibration[1]] = 1

    body = input_sources(list(levels), [n * PERIOD - HALF / 2 for n in range(conversions)])
    for k in range(1, STAGES + 1):
        times = [(2 * n + k - 1) * HALF - HALF / 2 for n in range(conversions)]
        high, low = stagefit.force_levels(forced[:, k - 1])
        lines = {"fe": np.ones(conversions), "fh": high, "fl": low, "ce": calibrating, "cs": sign}
        for line in FORCE_LINES:
            body += step_source(f"{line}{k}", f"{line}{k}", list(np.asarray(lines[line], dtype=float) * vdd),
                                times, 100)

    stop = sample_time(STAGES + 1, conversions - 1) + 2e-9
    nodes = ["vinp", "vinn", "vrefp", "vrefn"] + [f"xadc.o{k}{side}" for k in range(1, STAGES + 1) for side in "pn"]
    nodes += [f"xadc.xs{k}.xcore.sum{side}" for k in range(1, STAGES + 1) for side in "pn"]
    body += [
        f".save {' '.join(f'v({node})' for node in nodes)}",
        STAGE_SOLVER,
        f".tran {MAX_STEP} {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata stage_bench.txt {' '.join(f'v({node})' for node in nodes)}",
        ".endc",
    ]
    simulate(run, "stage_bench", deck("stage bench: forced decisions at dc inputs", body))

    wave = waveform.read(run / "stage_bench.txt", [f"v({node})" for node in nodes])
    time = wave["time"]

    def read(node, at):
        return np.interp(at, time, wave[f"v({node})"])

    def differential(positive, negative, at):
        return read(positive, at) - read(negative, at)

    def common(positive, negative, at):
        return (read(positive, at) + read(negative, at)) / 2

    vref = float(np.mean(differential("vrefp", "vrefn", np.array([sample_time(1, n) for n in planned]))))
    results = []
    report = {}
    errors = []
    for k in range(1, STAGES + 1):
        before = ("vinp", "vinn") if k == 1 else (f"xadc.o{k - 1}p", f"xadc.o{k - 1}n")
        after = (f"xadc.o{k}p", f"xadc.o{k}n")
        summing = (f"xadc.xs{k}.xcore.sump", f"xadc.xs{k}.xcore.sumn")
        taken = np.array([sample_time(k, n) for n in range(conversions)]) - 0.2e-9
        settled = np.array([sample_time(k + 1, n) for n in range(conversions)]) - 0.2e-9
        x = differential(*before, taken)
        y = differential(*after, settled)
        active = planned[forced[planned, k - 1] != stagefit.PASS]
        *result, dropped = stagefit.fit_within(x[active], forced[active, k - 1], y[active], RANGE * vref)
        results.append(tuple(result))
        offset = result[3]

        # pass: the planned conversions that skip this stage
        bypassed = planned[forced[planned, k - 1] == stagefit.PASS]
        errors.append(stagefit.pass_error(x[bypassed], y[bypassed], offset))
        report[f"stage{k}_dropped"] = dropped
        report[f"stage{k}_pass_error_mv"] = 1e3 * errors[-1]
        report[f"stage{k}_pass_gain"] = np.polyfit(x[bypassed], y[bypassed], 1)[0]
        report[f"stage{k}_out_cm_mv"] = 1e3 * np.max(np.abs(common(*after, settled[STAGE_WARMUP:]) - VCM))
        report[f"stage{k}_sum_cm_mv"] = 1e3 * np.mean(common(*summing, settled[active]))
        report[f"stage{k}_sum_cm_cal0_mv"] = 1e3 * common(*summing, settled[calibration[0]])
        report[f"stage{k}_sum_cm_cal1_mv"] = 1e3 * common(*summing, settled[calibration[1]])
    shifts = [abs(report[f"stage{k}_sum_cm_cal{sign}_mv"] - report[f"stage{k}_sum_cm_mv"])
              for k in range(1, STAGES + 1) for sign in (0, 1)]
    report["cal_cm_shift_mv"] = max(shifts)
    report["pass_error_mv"] = 1e3 * max(errors)
    report["stage_fit_rms_mv"] = 1e3 * max(result[4] for result in results)
    return results, vref, report


def estimate(run, results, vref):
    """Coefficient registers from the engine's own estimator, stage 6 back to 1."""
    gains = np.array([result[0] for result in results])
    values = stagefit.backend_values(gains, [r[1] for r in results], [r[2] for r in results], vref)
    sums = np.rint(values * (1 << pipeline.B_FRAC)).astype(np.int64)
    registers = pipeline.design_registers()
    image = ROOT / "build/rtl/estimator_bench.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing; run make rtl")
    for stage in range(STAGES, 0, -1):
        stimulus = run / f"estimate{stage}.txt"
        result = run / f"estimate{stage}.out"
        stimulus.write_text(" ".join(str(v) for v in [stage, *registers["g"], *sums[stage - 1]]) + "\n")
        done = subprocess.run(["vvp", "-n", str(image), f"+stimulus:{stimulus}", f"+result:{result}"],
                              capture_output=True, text=True, timeout=120)
        lines = result.read_text().split("\n") if result.is_file() else []
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or len(lines) < 2:
            raise BenchError(f"estimator failed on stage {stage}: {done.stdout[-300:]} {done.stderr[-300:]}")
        dp, dm, gain, scale, _ = (int(word) for word in lines[1].split())
        registers["dp"][stage - 1] = dp
        registers["dm"][stage - 1] = dm
        registers["g"][stage - 1] = gain
        if stage == 1:
            registers["s"] = scale
    return registers


def engine_lines(vdd):
    image = ROOT / "build/rtl/gaincal_cosim.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing; run make rtl")
    stages = range(STAGES, 0, -1)
    inputs = ["clk", "rst_n", "cal_start", "coef_load", "coef_data",
              *[f"h{k}" for k in stages], *[f"l{k}" for k in stages], "f2", "f1", "f0"]
    status = [f"code{bit}" for bit in range(7, -1, -1)] + ["valid", "cal_busy", "cal_done"] + [f"cal_stage{bit}" for bit in range(2, -1, -1)]
    control = [f"{line}{k}" for line in FORCE_LINES for k in stages]
    digital = [f"{name}_d" for name in inputs]
    lines = [
        f'.model engine d_cosim simulation="ivlng" delay=0.5n sim_args=["{image}" "+coefficients:coefficients.hex"]',
        f".model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n",
        f".model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.3n t_fall=0.3n",
        f"vclk clk_board 0 pulse(0 {vdd} {PERIOD / 4:.5e} {EDGE} {EDGE} {HALF - EDGE:.5e} {PERIOD:.5e})",
        f"vrst rst_n_board 0 pwl(0 0 20n 0 {20e-9 + EDGE:.4e} {vdd})",
        "vcal_start cal_start_board 0 0",
        "vcoef_load coef_load_board 0 0",
        "vcoef_data coef_data_board 0 0",
    ]
    for name in ("clk", "rst_n", "cal_start", "coef_load", "coef_data"):
        lines.append(f"r{name} {name}_board {name} 50")
    lines += [
        f"ain [{' '.join(inputs)}] [{' '.join(digital)}] tologic",
        f"aengine [{' '.join(digital)}] [{' '.join(n + '_d' for n in status)}] [{' '.join(n + '_d' for n in control)}] engine",
        f"astatus [{' '.join(n + '_d' for n in status)}] [{' '.join(status)}] toanalog",
        f"acontrol [{' '.join(n + '_d' for n in control)}] [{' '.join(n + '_logic' for n in control)}] toanalog",
    ]
    lines += [f"r{name} {name}_logic {name} 100" for name in control]
    return lines


def convert(run, registers, vdd):
    pipeline.write_coefficients(run / "coefficients.hex", registers)
    amplitude = SINE_AMPLITUDE / 2
    body = [
        f"vinp vinp_board 0 sin({VCM} {amplitude:.6g} {SINE_FREQUENCY})",
        f"vinn vinn_board 0 sin({VCM} {-amplitude:.6g} {SINE_FREQUENCY})",
        "rinp vinp_board vinp 50",
        "rinn vinn_board vinn 50",
    ]
    body += engine_lines(vdd)
    first = WARMUP
    stop = (first + CONVERSIONS - 1 + LATENCY) * PERIOD + PERIOD
    probes = ["v(clk)", "v(valid)"] + [f"v(code{bit})" for bit in range(8)] + ["i(vsupply)"]
    body += [
        f".save {' '.join(probes)}",
        CONVERTER_SOLVER,
        f".tran {MAX_STEP} {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata converter.txt {' '.join(probes)}",
        ".endc",
    ]
    simulate(run, "converter", deck("whole converter with the engine co-simulated", body))

    wave = waveform.read(run / "converter.txt", probes)
    time = wave["time"]
    conversions = np.arange(first, first + CONVERSIONS)
    readings = (conversions + LATENCY) * PERIOD + PERIOD / 4 + HALF
    if np.interp(readings[0], time, wave["v(valid)"]) < vdd / 2:
        raise BenchError("the engine never asserted valid")
    bits = [np.interp(readings, time, wave[f"v(code{bit})"]) > vdd / 2 for bit in range(8)]
    codes = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    window = (first * PERIOD, (first + CONVERSIONS) * PERIOD)
    supply = power.average_power(time, wave["i(vsupply)"], vdd, *window)
    return codes, supply


def model_codes(run, results, registers):
    """The model on the same conversions, with the stage bench's stages, the same registers and no noise."""
    stages = [parameters.stage_from_fit(gain, step_plus, step_minus, offset, pipeline.THRESHOLD, -pipeline.THRESHOLD,
                                        AGREE_OTA_GAIN, AGREE_CP)
              for gain, step_plus, step_minus, offset, _ in results]
    # the sine makes 3 cycles in 32 conversions, so a record taken 16 such spans later, once the
    # serial load of 372 clk periods is over, sees exactly the samples of the transistor run
    skip = WARMUP + 16 * CONVERSIONS
    records = model.run(run / "model", model.ModelParameters(stages=stages), coefficients=registers, sine=True,
                        sine_count=CONVERSIONS, sine_hz=SINE_FREQUENCY, sine_dbfs=-1.0, sine_skip=skip)
    return records["sine"]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    results, vref, report = stage_bench(run, vdd)
    for name, value in report.items():
        print(f"{name} = {value:.5g}")
    for k, (gain, step_plus, step_minus, offset, rms) in enumerate(results, 1):
        print(f"stage{k}_gain = {gain:.5f}")
        print(f"stage{k}_step_plus_mv = {step_plus * 1e3:.3f}")
        print(f"stage{k}_step_minus_mv = {step_minus * 1e3:.3f}")
        print(f"stage{k}_offset_mv = {offset * 1e3:.3f}")
        print(f"stage{k}_fit_rms_mv = {rms * 1e3:.4f}")
    print(f"vref_mv = {vref * 1e3:.3f}")
    registers = estimate(run, results, vref)
    for stage in range(1, STAGES + 1):
        print(f"stage{stage}_dp_steps = {registers['dp'][stage - 1] / (1 << pipeline.D_FRAC):.4f}")
        print(f"stage{stage}_dm_steps = {registers['dm'][stage - 1] / (1 << pipeline.D_FRAC):.4f}")
        print(f"stage{stage}_g = {registers['g'][stage - 1] / (1 << pipeline.G_FRAC):.5f}")

    codes, supply = convert(run, registers, vdd)
    np.savetxt(run / "codes.txt", codes, fmt="%d")
    fit = sinefit.rms_error_lsb(codes, SINE_FREQUENCY, 1 / PERIOD)
    print(f"fit_rms_lsb = {fit:.4f}")
    print(f"power_mw = {supply * 1e3:.4f}", flush=True)

    predicted = model_codes(run, results, registers)
    np.savetxt(run / "model_codes.txt", predicted, fmt="%d")
    model_fit = sinefit.rms_error_lsb(predicted, SINE_FREQUENCY, 1 / PERIOD)
    print(f"model_fit_rms_lsb = {model_fit:.4f}")
    difference = predicted.astype(int) - codes.astype(int)
    print(f"model_code_differences = {int(np.sum(difference != 0))}")
    print(f"model_code_rms_lsb = {np.sqrt(np.mean(difference ** 2)):.4f}")
    print(f"model_code_max_lsb = {int(np.max(np.abs(difference)))}")
    print(f"model_agree_lsb = {abs(model_fit - fit):.4f}", flush=True)


if __name__ == "__main__":
    main()
