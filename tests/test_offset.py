import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gaincal import offset, waveform

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 10e-9


def clock_wave(time):
    phase = (time % PERIOD) / PERIOD
    return np.where((phase >= 0.5) & (phase < 0.97), VDD, 0.0)


def rising_edge_times(stop):
    return np.arange(0.5 * PERIOD, stop, PERIOD)


def latched(time, edges, bits):
    """Output that takes each bit at its edge and holds it until the next."""
    index = np.searchsorted(edges, time, side="right") - 1
    held = np.where(index >= 0, bits[np.clip(index, 0, None)], False)
    return np.where(held, VDD, 0.0)


def ramp_record(up_threshold, down_threshold, rising_first=True, low=0.09, high=0.21, clocks=240):
    stop = 2 * clocks * PERIOD
    time = np.linspace(0.0, stop, 2 * clocks * 50 + 1)
    turn = clocks * PERIOD
    start, peak = (low, high) if rising_first else (high, low)
    signal = np.interp(time, [0.0, turn, stop], [start, peak, start])

    edges = rising_edge_times(stop)
    at_edge = np.interp(edges, [0.0, turn, stop], [start, peak, start])
    going_up = (edges < turn) == rising_first
    bits = np.where(going_up, at_edge > up_threshold, at_edge > down_threshold)
    return time, clock_wave(time), signal, latched(time, edges + 0.3e-9, bits)


def test_known_threshold_both_directions():
    time, clock, signal, output = ramp_record(0.163, 0.163)
    inputs, bits = offset.decisions(time, clock, signal, output)
    rising, falling = offset.ramp_flip_points(inputs, bits)
    assert rising == pytest.approx(0.163, abs=3e-4)
    assert falling == pytest.approx(0.163, abs=3e-4)


def test_negative_offset_keeps_its_sign():
    time, clock, signal, output = ramp_record(0.137, 0.137)
    rising, falling = offset.ramp_flip_points(*offset.decisions(time, clock, signal, output))
    assert (rising + falling) / 2 - 0.150 == pytest.approx(-0.013, abs=3e-4)


@pytest.mark.parametrize("rising_first", [True, False])
def test_hysteresis_is_booked_to_the_right_direction(rising_first):
    time, clock, signal, output = ramp_record(0.160, 0.146, rising_first=rising_first)
    rising, falling = offset.ramp_flip_points(*offset.decisions(time, clock, signal, output))
    assert rising == pytest.approx(0.160, abs=3e-4)
    assert falling == pytest.approx(0.146, abs=3e-4)


def test_input_is_taken_at_the_rising_edge():
    # the input steps at every falling edge, so a reading at the wrong edge sees its neighbour
    clocks = 40
    stop = clocks * PERIOD
    time = np.linspace(0.0, stop, clocks * 200 + 1)
    edges = rising_edge_times(stop)
    levels = 0.10 + 0.004 * np.arange(len(edges))
    step = np.clip(np.floor(time / PERIOD).astype(int), 0, len(edges) - 1)
    signal = levels[step]
    output = latched(time, edges + 0.3e-9, levels > 0.15)

    inputs, bits = offset.decisions(time, clock_wave(time), signal, output)
    assert np.allclose(inputs, levels[:len(inputs)])
    assert offset.flip_point(inputs, bits) == pytest.approx((0.148 + 0.152) / 2, abs=1e-9)


def test_output_that_drops_in_reset_fails():
    time, clock, signal, output = ramp_record(0.163, 0.163)
    output = np.where(clock > VDD / 2, output, 0.0)
    inputs, bits = offset.decisions(time, clock, signal, output)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip_points(inputs, bits)


def test_reversed_polarity_fails():
    time, clock, signal, output = ramp_record(0.163, 0.163)
    inputs, bits = offset.decisions(time, clock, signal, VDD - output)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip_points(inputs, bits)


def test_ramp_that_misses_the_threshold_fails():
    time, clock, signal, output = ramp_record(0.25, 0.25)
    with pytest.raises(offset.OffsetError):
        offset.ramp_flip_points(*offset.decisions(time, clock, signal, output))


def test_flat_clock_and_short_input_fail():
    time, clock, signal, output = ramp_record(0.163, 0.163)
    with pytest.raises(offset.OffsetError):
        offset.decisions(time, np.zeros_like(time), signal, output)
    with pytest.raises(offset.OffsetError):
        offset.decisions(time, clock, signal[:-5], output)


@pytest.mark.parametrize("name", ["comp_garbled.txt", "comp_missing_output.txt", "absent.txt"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / name, ["time", "v(clk)", "v(q)", "v(inp)", "v(inn)", "v(t75p)", "v(t75n)"])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "comp_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines() if "=" in line}


def test_post_script_prints_signed_offset(tmp_path):
    time, clock, signal, output = ramp_record(0.170, 0.162, rising_first=True)
    common = 0.85
    taps = np.full_like(time, 0.0745)
    taps[len(time) // 2] = 0.0760
    columns = [time, clock, output, common + signal / 2, common - signal / 2, common + taps, common - taps]
    header = "time v(clk) v(q) v(inp) v(inn) v(t75p) v(t75n)"
    np.savetxt(tmp_path / "comp.txt", np.column_stack(columns), header=header, comments="")

    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_mv"] == pytest.approx(16.0, abs=0.3)
    assert values["hysteresis_mv"] == pytest.approx(8.0, abs=0.5)
    assert values["tap_error_mv"] == pytest.approx(-1.0, abs=0.05)
    assert values["kickback_mv"] == pytest.approx(3.0, abs=0.05)
    assert 0 < values["decision_ns"] < 0.5


def test_post_script_without_a_record_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_decision_delay_is_measured_from_the_rising_edge():
    clocks = 20
    stop = clocks * PERIOD
    time = np.linspace(0.0, stop, clocks * 400 + 1)
    edges = rising_edge_times(stop)
    bits = np.arange(len(edges)) % 2 == 1
    delays = np.where(np.arange(len(edges)) == 7, 1.2e-9, 0.4e-9)
    output = latched(time, edges + delays, bits)

    measured = offset.decision_delays(time, clock_wave(time), output)
    # the first edge keeps the output low, and the last edge has no full cycle
    assert len(measured) == len(edges) - 2
    assert measured.max() == pytest.approx(1.2e-9, abs=3e-11)
    assert np.median(measured) == pytest.approx(0.4e-9, abs=3e-11)


def test_output_that_toggles_twice_in_a_cycle_fails():
    time = np.linspace(0.0, 10 * PERIOD, 4001)
    glitch = ((time % PERIOD) > 0.6 * PERIOD) & ((time % PERIOD) < 0.7 * PERIOD)
    with pytest.raises(offset.OffsetError):
        offset.decision_delays(time, clock_wave(time), np.where(glitch, VDD, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_window_margin_picks_the_nearer_end(order):
    # -60 is 7 mV inside the low end and 55 is 3 mV inside the high end
    offsets = np.array([-60.0, 10.0, 55.0, -20.0])[::order]
    assert offset.window_margin(offsets, -67, 58) == (55.0, 3.0)
    assert offset.window_margin(-offsets, -67, 58) == (60.0, -2.0)


def test_window_margin_of_bad_input_fails():
    with pytest.raises(offset.OffsetError):
        offset.window_margin([], -67, 58)
    with pytest.raises(offset.OffsetError):
        offset.window_margin([1.0, np.nan], -67, 58)
    with pytest.raises(offset.OffsetError):
        offset.window_margin([1.0], 58, -67)


@pytest.mark.parametrize("name", ["comp_post_garbled.log", "comp_post_no_offset.log", "absent.log"])
def test_bad_post_logs_fail(name):
    with pytest.raises(offset.OffsetError):
        offset.printed_figure(CASES / name, "offset_mv")


def comp_corner_run(folder, skip=None):
    rng = np.random.default_rng(3)
    for index, corner in enumerate(("tt", "ss_cold", "ss_hot", "ff_hot")):
        values = rng.normal(0.0, 5.0 + index, 30)
        values[7] = 40.0 + index
        for n, value in enumerate(values, start=1):
            if (corner, n) == skip:
                continue
            sample = folder / "spec/comp" / f"{corner}_sample_{n}"
            sample.mkdir(parents=True)
            (sample / "post.log").write_text(f"offset_mv = {value:.3f}\nhysteresis_mv = 0.1\n")


def test_comp_corner_page(tmp_path):
    comp_corner_run(tmp_path)
    target = tmp_path / "page.rst"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comp_corners.py"), str(tmp_path), str(target),
                             "tt,ss_cold,ss_hot,ff_hot"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    # ff_hot's worst sample is 43 mV, 15 mV inside +58
    rows = text.split("   * - ")[2:]
    assert [row.split()[0] for row in rows] == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    ff_hot = [float(word) for word in rows[3].split()[2::2]]
    assert ff_hot[3] == pytest.approx(43.0)
    assert ff_hot[4] == pytest.approx(15.0)


def test_comp_corner_page_without_corners_fails(tmp_path):
    comp_corner_run(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comp_corners.py"), str(tmp_path),
                             str(tmp_path / "page.rst")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert not (tmp_path / "page.rst").exists()


def test_comp_corner_page_with_a_missing_sample_fails(tmp_path):
    comp_corner_run(tmp_path, skip=("ss_hot", 12))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "comp_corners.py"), str(tmp_path),
                             str(tmp_path / "page.rst"), "tt,ss_cold,ss_hot,ff_hot"], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode != 0
    assert not (tmp_path / "page.rst").exists()
