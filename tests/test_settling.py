import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaincal import settling

ROOT = Path(__file__).resolve().parent.parent


def step(time, start, size, tau, before=0.0):
    after = time >= start
    return np.where(after, before + (size - before) * (1 - np.exp(-(time - start) / tau)), before)


def test_exponential_step_settles_in_6_9_tau():
    time = np.linspace(0, 200e-9, 20001)
    signal = step(time, 50e-9, 0.48, 2e-9)
    assert settling.settle_time(time, signal, 50e-9) * 1e9 == pytest.approx(13.82, abs=0.02)


def test_negative_step_gives_the_same_time():
    time = np.linspace(0, 200e-9, 20001)
    signal = step(time, 50e-9, -0.48, 2e-9)
    assert settling.settle_time(time, signal, 50e-9) * 1e9 == pytest.approx(13.82, abs=0.02)


def test_late_start_is_counted_from_the_given_edge():
    time = np.linspace(0, 200e-9, 20001)
    signal = step(time, 60e-9, 0.48, 2e-9)
    assert settling.settle_time(time, signal, 50e-9) * 1e9 == pytest.approx(23.82, abs=0.02)


def test_origin_sets_the_band():
    # the step starts from -0.25 V but the band is 0.1% of 0.48 V counted from 0
    time = np.linspace(0, 200e-9, 20001)
    signal = step(time, 50e-9, 0.48, 2e-9, before=-0.25)
    measured = settling.settle_time(time, signal, 50e-9, origin=0.0)
    assert measured * 1e9 == pytest.approx(2 * np.log(0.73 / 0.48e-3), abs=0.02)


def test_unsettled_signal_fails():
    time = np.linspace(0, 200e-9, 2001)
    signal = step(time, 50e-9, 0.48, 40e-9)
    with pytest.raises(settling.SettlingError):
        settling.settle_time(time, signal, 50e-9)


def test_mismatched_lengths_fail():
    with pytest.raises(settling.SettlingError):
        settling.settle_time(np.linspace(0, 1e-6, 10), np.zeros(9), 0.1e-6)


def test_ready_time_takes_the_slowest_in_either_order():
    time = np.linspace(0, 8e-6, 8001)
    fast = step(time, 1e-6, 0.8, 20e-9)
    slow = step(time, 1e-6, 0.7, 200e-9)
    expected = 200e-9 * np.log(0.7 / 5e-3)
    assert settling.ready_time(time, {"a": fast, "b": slow}, 1e-6, 5e-3) == pytest.approx(expected, abs=2e-9)
    assert settling.ready_time(time, {"b": slow, "a": fast}, 1e-6, 5e-3) == pytest.approx(expected, abs=2e-9)


def test_ready_time_without_signals_fails():
    with pytest.raises(settling.SettlingError):
        settling.ready_time(np.linspace(0, 8e-6, 100), {}, 1e-6, 5e-3)


def test_settle_post_fails_on_a_garbled_record():
    environment = dict(os.environ, SIGNOFF_DIR=str(ROOT / "tests" / "cases" / "settle_garbled"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_post.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_settle_ns" not in result.stdout


def test_ota_post_fails_without_records(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ota_post.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
