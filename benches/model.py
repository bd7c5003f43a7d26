#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gaincal import loop, model, parameters, spectrum, stagefit, waveform  # noqa: E402
from benches.adc import (  # noqa: E402
    HALF, PERIOD, SOLVER, BenchError, input_sources, sample_time, simulate, step_source)

VREF = 0.5
WARMUP = 2
# three inputs a forced decision, residues within +-0.75 Vref
FORCED = [(-1, -0.8), (-1, -0.55), (-1, -0.3), (0, -0.3), (0, 0.0), (0, 0.3), (1, 0.3), (1, 0.55), (1, 0.8)]
# 20 mV apart across the 0.17 to 0.42 Vref window, then 50 mV apart beyond it, a side
SIDE = np.array([0.20, 0.24, 0.28, 0.32, 0.36, 0.40, 0.44, 0.54, 0.64])
RAMP = np.concatenate([-SIDE[::-1], SIDE])
# the bound of the ota_offset row, which the transistors are held to
OTA_OFFSET_SIGMA = 3.19e-3
# the specification's comparator offset sigma
COMPARATOR_SIGMA = 15e-3


def deck(title, fixture, body):
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/stage.sp",
        f".include {ROOT}/benches/{fixture}",
    ]
    return "\n".join(lines + body + [".end", ""])


def block_bench(run, vdd):
    """Stage 1 loaded by stage 2: forced dc conversions, calibration conversions, then a free ramp."""
    forced = [(d, x, None) for d, x in [(0, 0.0)] * WARMUP + FORCED]
    forced += [(0, 0.0, 0), (0, 0.0, 1)]
    free = len(forced)
    levels = [x for _, x, _ in forced] + list(RAMP)
    conversions = len(levels)
    decisions = np.array([d for d, _, _ in forced] + [0] * len(RAMP))
    high, low = stagefit.force_levels(decisions)
    enable = np.arange(conversions) < free
    calibrating = np.array([sign is not None for _, _, sign in forced] + [False] * len(RAMP))
    sign = np.array([sign == 1 for _, _, sign in forced] + [False] * len(RAMP))

    body = input_sources(list(np.array(levels) * VREF), [n * PERIOD - HALF / 2 for n in range(conversions)])
    times = [n * PERIOD - HALF / 2 for n in range(conversions)]
    for line, values in (("fe1", enable), ("fh1", high), ("fl1", low), ("ce1", calibrating), ("cs1", sign)):
        body += step_source(line, line, list(np.asarray(values, dtype=float) * vdd), times, 100)

    stop = sample_time(2, conversions - 1) + 2e-9
    nodes = ["vinp", "vinn", "o1p", "o1n", "h1", "l1", "vrefp", "vrefn"]
    body += [
        f".save {' '.join(f'v({node})' for node in nodes)}",
        SOLVER,
        f".tran 5n {stop:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata block.txt {' '.join(f'v({node})' for node in nodes)}",
        ".endc",
    ]
    simulate(run, "block", deck("model block bench: stage 1 loaded by stage 2", "block_fixture.sp", body))

    wave = waveform.read(run / "block.txt", [f"v({node})" for node in nodes])
    time = wave["time"]

    def read(node, at):
        return np.interp(at, time, wave[f"v({node})"])

    taken = np.array([sample_time(1, n) for n in range(conversions)]) - 0.2e-9
    settled = np.array([sample_time(2, n) for n in range(conversions)]) - 0.2e-9
    x = read("vinp", taken) - read("vinn", taken)
    y = read("o1p", settled) - read("o1n", settled)
    hi = read("h1", settled) > vdd / 2
    lo = read("l1", settled) > vdd / 2
    return {"x": x, "y": y, "hi": hi, "lo": lo, "decisions": decisions, "calibrating": calibrating,
            "sign": sign, "free": free}


def threshold(levels, bits):
    """Midpoint between the last level that reads 0 and the first that reads 1 on an ascending ramp."""
    levels, bits = np.asarray(levels, dtype=float), np.asarray(bits, dtype=int)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError("threshold ramp must ascend")
    changes = np.flatnonzero(np.diff(bits))
    if changes.size != 1 or bits[0] != 0:
        raise BenchError(f"comparator bits {bits.tolist()} do not step once from 0 to 1 on the ramp")
    return float((levels[changes[0]] + levels[changes[0] + 1]) / 2)


def stage_figures(block):
    """Gain, DAC steps, offset, calibration residues and thresholds of stage 1, volts differential."""
    x, y, free = block["x"], block["y"], block["free"]
    normal = np.arange(free) >= WARMUP
    normal &= ~block["calibrating"][:free]
    gain, step_plus, step_minus, offset, rms = stagefit.fit(x[:free][normal], block["decisions"][:free][normal],
                                                            y[:free][normal])
    calibration = np.flatnonzero(block["calibrating"][:free])
    signs = block["sign"][calibration]
    if sorted(signs.tolist()) != [False, True]:
        raise BenchError("one calibration conversion of each sign is expected")
    cal_plus = float(y[calibration[~signs][0]])
    cal_minus = float(y[calibration[signs][0]])

    ramp = slice(free, None)
    negative, positive = x[ramp] < 0, x[ramp] > 0
    return {
        "gain": gain, "step_plus": step_plus, "step_minus": step_minus, "offset": offset, "fit_rms": rms,
        "cal_plus": cal_plus, "cal_minus": cal_minus,
        "hi": threshold(x[ramp][positive], block["hi"][ramp][positive]),
        "lo": threshold(x[ramp][negative], block["lo"][ramp][negative]),
    }


def amplifier(run):
    """Output noise of stage 1 in the amplify phase, its OTA's dc gain and its summing node's parasitic capacitance."""
    text = deck("model bench: stage 1 noise, gain and summing node", "block_noise.sp", [])
    simulate(run, "block_noise", text)
    log = (run / "block_noise.log").read_text()
    found = re.findall(r"^noise_out_v = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError("block_noise: no noise_out_v line")
    noise = float(found[0])

    probed = waveform.read(run / "block_gain.txt", ["frequency", "v(oap)", "v(oan)", "v(xdut.sump)", "v(xdut.sumn)"])
    gain_db = loop.low_frequency_gain_db(probed["frequency"].real, probed["v(oap)"] - probed["v(oan)"],
                                         probed["v(xdut.sump)"] - probed["v(xdut.sumn)"], at=1e4)

    names = ["frequency", "v(outp)", "v(outn)", "v(xdut.sump)", "v(xdut.sumn)"]
    feedback_run = waveform.read(run / "block_feedback.txt", names)
    feedback = ((feedback_run["v(xdut.sump)"] - feedback_run["v(xdut.sumn)"])
                / (feedback_run["v(outp)"] - feedback_run["v(outn)"]))
    injection = waveform.read(run / "block_sum.txt", names)
    frequency = injection["frequency"].real
    total = loop.summing_capacitance(frequency, injection["v(xdut.sump)"] - injection["v(xdut.sumn)"],
                                     injection["v(outp)"] - injection["v(outn)"], feedback)
    beta = abs(feedback[loop.nearest(frequency, 1e6)])
    return noise, 10 ** (gain_db / 20), total * (1 - (1 + parameters.CS / parameters.CF) * beta)


def model_parameters(figures, ota_gain, parasitic, noise, seed, sample):
    stage = parameters.stage_from_fit(figures["gain"], figures["step_plus"], figures["step_minus"],
                                      figures["offset"], figures["hi"], figures["lo"], ota_gain, parasitic, noise,
                                      calibration=(figures["cal_plus"], figures["cal_minus"]))
    stages = parameters.mismatched(stage, seed, OTA_OFFSET_SIGMA, COMPARATOR_SIGMA, measured_first=sample)
    flash = COMPARATOR_SIGMA * np.random.default_rng([seed, 7]).standard_normal(3)
    return model.ModelParameters(stages=stages, flash_hi=VREF / 2 + flash[0], flash_mid=flash[1],
                                 flash_lo=-VREF / 2 + flash[2], seed=seed)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    # a corner run is no mismatch sample and has no seed, so its model draws with seed 0
    sample = bool(os.environ["SIGNOFF_SEED"])
    seed = int(os.environ["SIGNOFF_SEED"]) if sample else 0

    block = block_bench(run, vdd)
    figures = stage_figures(block)
    output_noise, ota_gain, parasitic = amplifier(run)
    noise = parameters.input_noise(output_noise, figures["gain"], temperature, parasitic)
    for name, value in figures.items():
        print(f"stage_{name} = {value:.6g}")
    print(f"noise_out_uv = {output_noise * 1e6:.2f}")
    print(f"noise_in_uv = {noise * 1e6:.2f}")
    print(f"ota_gain_db = {20 * np.log10(ota_gain):.2f}")
    print(f"cp_ff = {parasitic * 1e15:.2f}")

    records = model.run(run / "model", model_parameters(figures, ota_gain, parasitic, noise, seed, sample),
                        uncal=True, calibrate=True, sine=True, ramp=True)
    print(f"sndr_uncal_db = {spectrum.sndr_db(records['uncal']):.3f}")
    print(f"sndr_db = {spectrum.sndr_db(records['sine']):.3f}")
    print(f"ramp_low_hits = {int(np.sum(records['ramp'] == 0))}")
    print(f"ramp_high_hits = {int(np.sum(records['ramp'] == 255))}")
    print(f"dnl_lsb = {spectrum.dnl_lsb(records['ramp']):.4f}", flush=True)


if __name__ == "__main__":
    main()
