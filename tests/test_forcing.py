import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaincal import forcing, waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 100e-9


def amplify_record(levels, glitch=None):
    """Residue that settles to levels[k] during the high phase of period k, with the clock falling at 60 ns."""
    count = len(levels)
    time = np.linspace(0.0, count * PERIOD, count * 1000 + 1)
    period = np.minimum(np.floor(time / PERIOD).astype(int), count - 1)
    phase = time % PERIOD
    clock = VDD * np.clip(np.minimum((phase - 1e-9) / 0.2e-9, (60e-9 - phase) / 0.2e-9), 0, 1)
    residue = np.asarray(levels, dtype=float)[period] * (1 - np.exp(-phase / 5e-9))
    residue = np.where(phase < 62e-9, residue, 0.0)
    if glitch is not None:
        index, size = glitch
        residue = residue + np.where((period == index) & (phase > 35e-9) & (phase < 62e-9), size, 0.0)
    return time, clock, residue


LEVELS = [0.36, 0.36, 0.36, -0.34, 0.36, 0.36]


def test_residue_is_read_ahead_of_each_fall():
    assert np.allclose(forcing.residues(*amplify_record(LEVELS)), LEVELS, atol=1e-6)


def test_matching_runs_give_no_error():
    static = forcing.residues(*amplify_record(LEVELS))
    assert forcing.error_pct(forcing.residues(*amplify_record(LEVELS)), static) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("index, size", [(1, 2e-3), (4, -2e-3), (3, 0.5e-3)])
def test_the_largest_difference_wins_in_either_order(index, size):
    static = forcing.residues(*amplify_record(LEVELS))
    toggled = forcing.residues(*amplify_record(LEVELS, glitch=(index, size)))
    assert forcing.error_pct(toggled, static) == pytest.approx(100 * abs(size) / 0.5, rel=1e-3)
    assert forcing.error_pct(static, toggled) == pytest.approx(100 * abs(size) / 0.5, rel=1e-3)


def test_a_setting_booked_to_the_wrong_conversion_is_large():
    static = forcing.residues(*amplify_record(LEVELS))
    early = forcing.residues(*amplify_record([0.36, 0.36, -0.34, 0.36, 0.36, 0.36]))
    assert forcing.error_pct(early, static) == pytest.approx(140.0, rel=1e-3)


def test_a_force_that_never_acts_fails():
    flat = forcing.residues(*amplify_record([0.36] * 6))
    with pytest.raises(forcing.ForcingError):
        forcing.error_pct(flat, flat)


def test_runs_of_different_length_fail():
    static = forcing.residues(*amplify_record(LEVELS))
    with pytest.raises(forcing.ForcingError):
        forcing.error_pct(static[:-1], static)
    time, clock, residue = amplify_record(LEVELS)
    with pytest.raises(forcing.ForcingError):
        forcing.residues(time, np.zeros_like(clock), residue)
    with pytest.raises(forcing.ForcingError):
        forcing.residues(time, clock, residue[:-2])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "review_force_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def write_run(folder, name, levels, glitch=None):
    time, clock, residue = amplify_record(levels, glitch)
    columns = [time, 0.85 + residue / 2, 0.85 - residue / 2, clock]
    np.savetxt(folder / f"review_force_{name}.txt", np.column_stack(columns),
               header="time v(o2p) v(o2n) v(p1e)", comments="")


def test_post_script_prints_the_error(tmp_path):
    write_run(tmp_path, "toggled", LEVELS, glitch=(3, -1e-3))
    write_run(tmp_path, "static", LEVELS)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "force_error_pct = 0.2000" in result.stdout


def test_post_script_with_a_garbled_or_missing_run_fails(tmp_path):
    write_run(tmp_path, "static", LEVELS)
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "review_force_toggled.txt").write_text((CASES / "review_force_garbled.txt").read_text())
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "review_force_toggled.txt")
    assert run_post(tmp_path).returncode != 0
