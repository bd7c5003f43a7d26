import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaincal import flash, waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 100e-9
LATCH_RISE = 0.5e-9
LATCH_FALL = 40e-9
SAMPLE_RISE = 50e-9
SAMPLE_FALL = 90e-9


def clock(time, rise, fall):
    """Clock that rises at `rise` and falls at `fall` within every period, with 0.2 ns edges."""
    phase = time % PERIOD
    return VDD * np.clip(np.minimum((phase - rise) / 0.2e-9, (fall - phase) / 0.2e-9), 0, 1)


def record(levels, gain=2.4, polarity=1, thresholds=flash.THRESHOLDS, kickback=0.0, hold=True):
    """Input level k is sampled late in period k and latched early in period k + 1."""
    count = len(levels) + 2
    time = np.linspace(0.0, count * PERIOD, count * 2000 + 1)
    period = np.floor(time / PERIOD).astype(int)
    phase = time % PERIOD
    levels = np.asarray(levels, dtype=float)

    def level(index):
        return np.where(index >= 0, levels[np.clip(index, 0, len(levels) - 1)], 0.0)

    signal = level(period)
    residue = gain * level(period - 1)
    residue = residue - kickback * np.sign(residue) * ((phase > LATCH_FALL) & (phase < LATCH_FALL + 5e-9))

    # each bit takes its decision 1 ns after the latch edge and keeps it a period
    decided = np.where(phase > LATCH_FALL + 1e-9, period, period - 1)
    latched = polarity * gain * level(decided - 1)
    bits = [np.where(latched > threshold, VDD, 0.0) for threshold in thresholds]
    if not hold:
        fresh = (phase > LATCH_FALL + 1e-9) & (phase < LATCH_FALL + 4e-9)
        bits = [np.where(fresh, bit, 0.0) for bit in bits]

    return time, clock(time, SAMPLE_RISE, SAMPLE_FALL), clock(time, LATCH_RISE, LATCH_FALL), signal, residue, bits


STAIRCASE = np.linspace(-0.45, 0.45, 18)


def measure(*arguments, **options):
    return flash.figures(*flash.conversions(*record(*arguments, **options)))


def test_ideal_flash_sees_every_code_in_order():
    assert measure(STAIRCASE) == {"codes_seen": 4, "monotonic": 1, "errors": 0}


def test_every_conversion_pairs_its_own_input():
    inputs, residues, codes = flash.conversions(*record(STAIRCASE))
    assert np.allclose(inputs, STAIRCASE)
    assert np.allclose(residues, 2.4 * STAIRCASE)
    assert codes.tolist() == flash.ideal_code(2.4 * STAIRCASE).tolist()


def test_outer_thresholds_pulled_out_are_counted():
    # residues of 0.318 and -0.318 fall between 0.265 and 0.33
    assert measure(STAIRCASE, thresholds=(-0.33, 0.0, 0.33))["errors"] == 2
    assert measure(STAIRCASE, thresholds=(-0.33, 0.0, 0.25))["errors"] == 1


def test_crossed_flash_inputs_fail():
    assert measure(STAIRCASE, polarity=-1) == {"codes_seen": 4, "monotonic": 0, "errors": 18}


def test_inverted_stage_is_not_monotonic_but_reads_its_residue():
    assert measure(STAIRCASE, gain=-2.4) == {"codes_seen": 4, "monotonic": 0, "errors": 0}


def test_kickback_after_the_latch_edge_is_not_read_as_residue():
    inputs, residues, codes = flash.conversions(*record(STAIRCASE, kickback=0.07))
    assert np.allclose(residues, 2.4 * STAIRCASE)


def test_a_latch_that_loses_its_decision_reads_wrong():
    assert measure(STAIRCASE, hold=False)["errors"] > 4


def test_residue_near_a_threshold_may_read_either_way():
    residues = np.array([-0.4, -0.1, 0.1, 0.26, 0.27, 0.4])
    inputs = residues / 2.4
    assert flash.figures(inputs, residues, [0, 1, 2, 2, 3, 3])["errors"] == 0
    assert flash.figures(inputs, residues, [0, 1, 2, 3, 2, 3])["errors"] == 1
    assert flash.figures(inputs, residues, [0, 1, 2, 3, 2, 3])["monotonic"] == 0


def test_codes_seen_counts_distinct_codes():
    narrow = np.linspace(-0.09, 0.09, 12)
    assert measure(narrow)["codes_seen"] == 2


def test_flat_clock_and_short_records_fail():
    time, sample, latch, signal, residue, bits = record(STAIRCASE)
    with pytest.raises(flash.FlashError):
        flash.conversions(time, sample, np.zeros_like(time), signal, residue, bits)
    with pytest.raises(flash.FlashError):
        flash.conversions(time, sample, latch, signal[:-3], residue, bits)
    with pytest.raises(flash.FlashError):
        flash.conversions(*record(STAIRCASE[:2]))
    with pytest.raises(flash.FlashError):
        flash.figures([0.1, 0.2, 0.3, 0.4], [0.2, 0.5, 0.7, 0.9], [1, 2, 3, 4])


NAMES = ["time", "v(inp)", "v(inn)", "v(o6p)", "v(o6n)", "v(p1e)", "v(p2e)", "v(f2)", "v(f1)", "v(f0)"]


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "review_flash_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def write_record(folder, **options):
    time, sample, latch, signal, residue, bits = record(STAIRCASE, **options)
    columns = [time, 0.85 + signal / 2, 0.85 - signal / 2, 0.85 + residue / 2, 0.85 - residue / 2,
               latch, sample, bits[2], bits[1], bits[0]]
    np.savetxt(folder / "review_flash.txt", np.column_stack(columns), header=" ".join(NAMES), comments="")


def test_post_script_prints_the_figures(tmp_path):
    write_record(tmp_path, thresholds=(-0.25, 0.0, 0.33))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "flash_codes_seen = 4" in result.stdout
    assert "flash_monotonic = 1" in result.stdout
    assert "flash_errors = 1" in result.stdout


@pytest.mark.parametrize("name", ["review_flash_garbled.txt", "review_flash_missing_bit.txt"])
def test_bad_records_fail(tmp_path, name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name, NAMES)
    (tmp_path / "review_flash.txt").write_text((CASES / name).read_text())
    assert run_post(tmp_path).returncode != 0


def test_post_script_without_a_record_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
