import numpy as np
import pytest
from conftest import ENGINE, ESTIMATOR

from gaincal import pipeline as p

LATENCY = 5


def random_registers(rng):
    design = p.design_registers()
    registers = {
        "dp": [int(value * rng.uniform(0.9, 1.1)) for value in design["dp"]],
        "dm": [int(value * rng.uniform(0.9, 1.1)) for value in design["dm"]],
        "g": [int(value * rng.uniform(0.97, 1.03)) for value in design["g"]],
    }
    registers["s"] = p.scale_register(registers["g"])
    return registers


def stimulus_lines(hi, lo, flash):
    """One line an edge, each stage's bits arriving at the edges of the plan."""
    samples = hi.shape[0]
    lines = []
    for edge in range(1, samples + LATENCY):
        hi_word = lo_word = flash_word = 0
        for stage in range(1, p.STAGES + 1):
            sample = edge - 1 - (stage - 1) // 2
            if 0 <= sample < samples:
                hi_word |= int(hi[sample, stage - 1]) << (stage - 1)
                lo_word |= int(lo[sample, stage - 1]) << (stage - 1)
        sample = edge - 4
        if 0 <= sample < samples:
            flash_word = sum(int(flash[sample, bit]) << bit for bit in range(3))
        lines.append(f"{hi_word} {lo_word} {flash_word}")
    return lines


def run_engine(icarus, tmp_path, hi, lo, flash, registers=None):
    image = icarus.build("engine", ["tests/engine_tb.sv", *ENGINE])
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(stimulus_lines(hi, lo, flash)) + "\n")
    result = tmp_path / "result.txt"
    plusargs = [f"+stimulus:{stimulus}", f"+result:{result}"]
    if registers is not None:
        p.write_coefficients(tmp_path / "coefficients.hex", registers)
        plusargs.append(f"+coefficients:{tmp_path / 'coefficients.hex'}")
    run = icarus.run(image, *plusargs)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = result.read_text().split("\n")
    header = dict(line.split() for line in lines[:2])
    rows = np.array([[int(word) for word in line.split()] for line in lines[2:] if line.strip()])
    return header, rows


def random_decisions(rng, samples):
    # every pattern, bubbles (hi without lo) included
    hi = rng.integers(0, 2, (samples, p.STAGES))
    lo = rng.integers(0, 2, (samples, p.STAGES))
    flash = rng.integers(0, 2, (samples, 3))
    return hi, lo, flash


def test_rtl_correction_matches_twin(icarus, tmp_path):
    rng = np.random.default_rng(11)
    registers = random_registers(rng)
    hi, lo, flash = random_decisions(rng, 300)
    header, rows = run_engine(icarus, tmp_path, hi, lo, flash, registers)
    expected = p.correct_fixed(hi, lo, flash, registers)
    assert np.all(rows[:LATENCY - 1, 1] == 0)
    assert np.all(rows[LATENCY - 1:, 1] == 1)
    np.testing.assert_array_equal(rows[LATENCY - 1:, 0], expected)
    assert np.all(rows[:, 2] == 0)


def test_rtl_converts_model_decisions_with_design_values(icarus, tmp_path):
    pipe = p.Pipeline.with_ota_gain(50)
    vin = np.linspace(-p.VREF, p.VREF, 200)
    hi, lo, flash, _ = pipe.convert(vin)
    _, rows = run_engine(icarus, tmp_path, hi, lo, flash)
    np.testing.assert_array_equal(rows[LATENCY - 1:, 0], p.correct_fixed(hi, lo, flash, p.design_registers()))
    assert rows[LATENCY - 1, 0] == 0 and rows[-1, 0] == 255


def test_rtl_outputs_known_from_reset(icarus, tmp_path):
    rng = np.random.default_rng(5)
    header, rows = run_engine(icarus, tmp_path, *random_decisions(rng, 4))
    assert header == {"reset_unknown": "0", "after_reset_unknown": "0"}
    assert np.all(rows[:, 2] == 0)


def test_rtl_garbled_stimulus_fails(icarus, tmp_path):
    image = icarus.build("engine", ["tests/engine_tb.sv", *ENGINE])
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("1 2 3\n4 five 6\n")
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{tmp_path / 'result.txt'}")
    assert run.returncode != 0
    run = icarus.run(image, f"+stimulus:{tmp_path / 'absent.txt'}", f"+result:{tmp_path / 'result.txt'}")
    assert run.returncode != 0
    stimulus.write_text("1 2 3 0 1 0\n1 2 3 0 1\n")
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{tmp_path / 'result.txt'}")
    assert run.returncode != 0
    stimulus.write_text("")
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{tmp_path / 'result.txt'}")
    assert run.returncode != 0


def estimator_cases(rng):
    cases = []
    for _ in range(20):
        stage = int(rng.integers(1, p.STAGES + 1))
        gains = [int(value * rng.uniform(0.95, 1.05)) for value in p.design_registers()["g"]]
        middle = rng.uniform(-2, 2)
        step_plus, step_minus = (2.8 * 2.4 ** (p.STAGES - stage) * rng.uniform(0.9, 1.0) for _ in range(2))
        scale = 2 ** p.B_FRAC
        sums = [int((middle + step_plus / 2) * scale), int((middle - step_plus / 2) * scale),
                int((middle + step_minus / 2) * scale), int((middle - step_minus / 2) * scale)]
        cases.append((stage, gains, sums))
    # stage 6 with one reading of each pair clipped in an outer flash bin, then the same sums on stage 5
    clipped = [98304, -84000, 86000, -98304]
    cases.append((6, p.design_registers()["g"], clipped))
    cases.append((6, p.design_registers()["g"], [clipped[0] - 64, clipped[1], clipped[2], clipped[3] + 64]))
    cases.append((5, p.design_registers()["g"], clipped))
    # settings swapped, so both steps clamp at zero and the gain is zero
    cases.append((4, p.design_registers()["g"], [-3000000, 3000000, -3000000, 3000000]))
    # a real calibration of stage 1 on the numpy model
    pipe = p.Pipeline.with_ota_gain(50)
    registers = p.calibrate_fixed(pipe)
    sums = p.calibration_sums(pipe, 1, (registers["dp"], registers["dm"]))
    cases.append((1, registers["g"], sums))
    return cases


def test_rtl_estimator_matches_twin(icarus, tmp_path):
    image = icarus.build("estimator", ["benches/estimator_tb.sv", *ESTIMATOR])
    cases = estimator_cases(np.random.default_rng(2))
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{stage} {' '.join(map(str, gains))} {' '.join(map(str, sums))}\n"
                                for stage, gains, sums in cases))
    result = tmp_path / "result.txt"
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{result}")
    assert run.returncode == 0, run.stdout + run.stderr
    lines = result.read_text().split("\n")
    assert lines[0] == "reset_unknown 0"
    rows = [[int(word) for word in line.split()] for line in lines[1:] if line.strip()]
    assert len(rows) == len(cases)
    for (stage, gains, sums), row in zip(cases, rows):
        assert tuple(row[:4]) == p.estimate(stage, gains, *sums), (stage, gains, sums)
        assert row[4] < 1000
    assert rows[-2][:3] == [0, 0, 0]


def run_calibration(icarus, tmp_path, edges=3200, start=3):
    image = icarus.build("engine", ["tests/engine_tb.sv", *ENGINE])
    rng = np.random.default_rng(7)
    hi, lo, flash = random_decisions(rng, edges)
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("\n".join(f"{int(''.join(map(str, h[::-1])), 2)} {int(''.join(map(str, l[::-1])), 2)} "
                                  f"{int(''.join(map(str, f[::-1])), 2)}" for h, l, f in zip(hi, lo, flash)) + "\n")
    result = tmp_path / "result.txt"
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{result}", f"+calibrate:{start}")
    assert run.returncode == 0, run.stdout + run.stderr
    lines = result.read_text().split("\n")[2:]
    return np.array([[int(word) for word in line.split()] for line in lines if line.strip()])


def bit(word, stage):
    return (word >> (stage - 1)) & 1


def test_rtl_calibration_sequence(icarus, tmp_path):
    rows = run_calibration(icarus, tmp_path)
    assert np.all(rows[:, 2] == 0)
    busy, done, stage = rows[:, 3], rows[:, 4], rows[:, 5]
    force_en, force_dh, force_dl, cal_en, cal_sign = rows[:, 6:11].T

    # status: busy from the edge after cal_start, stages 6 down to 1, done when stage 1 is written
    assert np.all(busy[:3] == 0) and np.all(stage[:3] == 0)
    active = np.flatnonzero(busy)
    assert active[0] == 3 and np.all(np.diff(active) == 1)
    changes = [int(stage[index]) for index in range(active[0], active[-1] + 1)
               if index == active[0] or stage[index] != stage[index - 1]]
    assert changes == [6, 5, 4, 3, 2, 1]
    finish = active[-1] + 1
    assert finish < len(rows) - 10
    assert np.all(done[:finish] == 0) and np.all(done[finish:] == 1)
    assert np.all(stage[finish:] == 0)
    assert np.all(rows[finish:, 6:11] == 0)
    assert np.all(rows[:active[0] + 1, 6:11] == 0)

    # pattern: the stages in front pass, the stage measured is forced in calibration mode
    for k in range(1, p.STAGES + 1):
        during = np.flatnonzero(stage == k)[1:]
        for j in range(1, p.STAGES + 1):
            lines = [bit(word, j) for word in (force_en, force_dh, force_dl, cal_en)]
            if j < k:
                expected = (1, 1, 0, 0)
            elif j == k:
                expected = (1, None, None, 1)
            else:
                expected = (0, 0, 0, 0)
            for line, value in zip(lines, expected):
                if value is not None:
                    assert np.all(line[during] == value), (k, j)
        settings = [(bit(cal_sign[index], k), 2 * bit(force_dh[index], k) + bit(force_dl[index], k))
                    for index in during]
        counts = {key: settings.count(key) for key in set(settings)}
        # d +1 is 11, d 0 is 01, d -1 is 00; flush, drain and estimate hold (0, d 0)
        assert counts[(0, 3)] == 64 and counts[(1, 0)] == 64 and counts[(1, 1)] == 64
        assert counts[(0, 1)] >= 64 + 4
        assert set(counts) == {(0, 1), (0, 3), (1, 0), (1, 1)}
        # abba: the first d +1 is the second measured conversion
        codes = [code for _, code in settings]
        first = codes.index(3)
        assert codes[first:first + 8] == [3, 3, 1, 1, 3, 3, 1, 1]
        signs = [sign for sign, _ in settings]
        assert signs[first - 1:first + 127] == [0] * 128
        assert signs[first + 127:first + 255] == [1] * 128


def word(bits):
    return int("".join(map(str, bits[::-1])), 2)


def run_controls(icarus, tmp_path, controls, seed=7):
    """Random decisions, with cal_start, coef_load and coef_data set per edge; rows and register chains."""
    image = icarus.build("engine", ["tests/engine_tb.sv", *ENGINE])
    hi, lo, flash = random_decisions(np.random.default_rng(seed), len(controls))
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{word(h)} {word(l)} {word(f)} {start} {load} {data}\n"
                                for h, l, f, (start, load, data) in zip(hi, lo, flash, controls)))
    result = tmp_path / "result.txt"
    chains = tmp_path / "registers.txt"
    run = icarus.run(image, f"+stimulus:{stimulus}", f"+result:{result}", f"+registers:{chains}")
    assert run.returncode == 0, run.stdout + run.stderr
    rows = np.array([[int(value) for value in line.split()] for line in result.read_text().split("\n")[2:]
                     if line.strip()])
    registers = [int(line, 16) for line in chains.read_text().split()]
    assert len(rows) == len(registers) == len(controls)
    return rows, registers


def calibration_end(icarus, tmp_path, edges=3200, start=10):
    controls = np.zeros((edges, 3), dtype=int)
    controls[start, 0] = 1
    rows, _ = run_controls(icarus, tmp_path, controls)
    return np.flatnonzero(rows[:, 4])[0]


def test_rtl_valid_low_from_cal_start_until_refilled(icarus, tmp_path):
    controls = np.zeros((3200, 3), dtype=int)
    controls[10, 0] = 1
    rows, _ = run_controls(icarus, tmp_path, controls)
    valid, busy, done = rows[:, 1], rows[:, 3], rows[:, 4]
    finish = np.flatnonzero(done)[0]
    assert finish < len(rows) - 20
    assert np.all(busy[10:finish] == 1) and np.all(busy[finish:] == 0)
    assert np.all(valid[LATENCY - 1:10] == 1)
    assert np.all(valid[10:finish + LATENCY] == 0)
    assert np.all(valid[finish + LATENCY:] == 1)


def test_rtl_held_cal_start_calibrates_once(icarus, tmp_path):
    controls = np.zeros((3200, 3), dtype=int)
    controls[10:, 0] = 1
    rows, _ = run_controls(icarus, tmp_path, controls)
    busy, done = rows[:, 3], rows[:, 4]
    active = np.flatnonzero(busy)
    assert active[0] == 10 and np.all(np.diff(active) == 1)
    finish = active[-1] + 1
    assert finish < len(rows) - 20
    assert np.all(done[:finish] == 0) and np.all(done[finish:] == 1)


def test_rtl_load_held_over_calibration_end_is_ignored(icarus, tmp_path):
    controls = np.zeros((3200, 3), dtype=int)
    controls[10, 0] = 1
    controls[200:, 1] = 1
    controls[200:, 2] = np.arange(3000) % 3 == 0
    rows, registers = run_controls(icarus, tmp_path, controls)
    valid, busy, done = rows[:, 1], rows[:, 3], rows[:, 4]
    finish = np.flatnonzero(done)[0]
    assert finish < len(rows) - 100
    assert np.all(busy[finish:] == 0) and np.all(done[finish:] == 1)
    assert registers[-1] == registers[finish]
    assert np.all(valid[finish + LATENCY:] == 1)


def test_rtl_cal_start_on_last_load_edge_is_refused(icarus, tmp_path):
    finish = calibration_end(icarus, tmp_path)
    bits = np.random.default_rng(3).integers(0, 2, 372)
    first = finish + 20
    last = first + len(bits) - 1
    controls = np.zeros((last + 60, 3), dtype=int)
    controls[10, 0] = 1
    controls[first:last + 1, 1] = 1
    controls[first:last + 1, 2] = bits
    controls[last:last + 2, 0] = 1
    rows, registers = run_controls(icarus, tmp_path, controls)
    valid, busy, done = rows[:, 1], rows[:, 3], rows[:, 4]
    assert np.all(done[finish:first] == 1)
    assert np.all(done[first:] == 0) and np.all(busy[finish:] == 0)
    loaded = int("".join(map(str, bits)), 2)
    assert registers[last] == loaded and registers[-1] == loaded
    assert np.all(valid[first:last + LATENCY] == 0) and np.all(valid[last + LATENCY:] == 1)
