from pathlib import Path

import numpy as np
import pytest

from gaincal import loop, waveform

CASES = Path(__file__).resolve().parent / "cases"


def two_pole_runs(frequency, unity, second):
    """Both injection runs of an integrating loop with a second pole, from its two-port."""
    s = 2j * np.pi * frequency
    driver = 1e-12 * s
    load = 2e-12 * s
    transfer = unity * 2 * np.pi * 3e-12 / (1 + s / (2 * np.pi * second))
    total = driver + load + transfer
    return driver / total, -driver * load / total, 1 / total, 1 - load / total


def test_tian_recovers_two_pole_margin():
    # x^4 + 4x^2 - 4 = 0 gives the crossover at 0.9102 fu and 65.53 degrees for a pole at 2 fu
    frequency = np.logspace(3, 10, 1401)
    gain = loop.tian(*two_pole_runs(frequency, 100e6, 200e6))
    f_cross, margin = loop.crossover(frequency, gain)
    assert f_cross == pytest.approx(91.02e6, rel=2e-3)
    assert margin == pytest.approx(65.53, abs=0.1)


def test_swapped_runs_give_another_answer():
    frequency = np.logspace(3, 10, 1401)
    voltage_v, voltage_i, current_v, current_i = two_pole_runs(frequency, 100e6, 200e6)
    gain = loop.tian(current_v, current_i, voltage_v, voltage_i)
    with pytest.raises(loop.LoopError):
        loop.crossover(frequency, gain)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 701)
    gain = 1000 / (1 + 1j * frequency / 1e5)
    assert loop.crossover(frequency, gain)[1] > 89
    with pytest.raises(loop.LoopError):
        loop.crossover(frequency, -gain)


def test_crossover_of_single_pole():
    frequency = np.logspace(3, 10, 1401)
    gain = 1000 / (1 + 1j * frequency / 1e5)
    f_cross, margin = loop.crossover(frequency, gain)
    assert f_cross == pytest.approx(1e8, rel=2e-3)
    assert margin == pytest.approx(90.06, abs=0.05)


def test_gain_that_never_falls_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(loop.LoopError):
        loop.crossover(frequency, np.full(31, 10.0 + 0j))


def test_mismatched_runs_fail():
    with pytest.raises(loop.LoopError):
        loop.tian(np.ones(3), np.ones(3), np.ones(2), np.ones(3))


def test_low_frequency_gain():
    frequency = np.logspace(3, 9, 61)
    summing = np.full(61, 1e-3 + 0j)
    output = 600 * summing / (1 + 1j * frequency / 1e6)
    assert loop.low_frequency_gain_db(frequency, output, summing, at=1e4) == pytest.approx(55.56, abs=0.01)
    with pytest.raises(loop.LoopError):
        loop.low_frequency_gain_db(frequency, output, summing, at=1e10)


def injection_runs(frequency, total, feedback, sign=1):
    """Injection and feedback runs of a summing node with a lossy unit capacitor and a two-pole ota."""
    s = 2j * np.pi * frequency
    loss = 1 / (1 + s * 70e-12)
    own = s * total * loss + 1e-9
    to_output = -s * feedback * loss
    gain = 700 / ((1 + s / (2 * np.pi * 400e3)) * (1 + s / (2 * np.pi * 600e6)))
    side = 1 / (own - gain * to_output)
    return 2 * side, sign * -2 * gain * side, -to_output / own


def test_summing_capacitance_of_a_known_node():
    frequency = np.logspace(3, 10, 281)
    summing, output, feedback = injection_runs(frequency, 350e-15, 100e-15)
    total = loop.summing_capacitance(frequency, summing, output, feedback)
    assert total == pytest.approx(350e-15, rel=2e-3)


def test_summing_capacitance_follows_the_node():
    frequency = np.logspace(3, 10, 281)
    small = loop.summing_capacitance(frequency, *injection_runs(frequency, 300e-15, 100e-15))
    large = loop.summing_capacitance(frequency, *injection_runs(frequency, 400e-15, 100e-15))
    assert small == pytest.approx(300e-15, rel=2e-3)
    assert large == pytest.approx(400e-15, rel=2e-3)


def test_summing_capacitance_with_swapped_output_fails():
    frequency = np.logspace(3, 10, 281)
    summing, output, feedback = injection_runs(frequency, 350e-15, 100e-15, sign=-1)
    with pytest.raises(loop.LoopError):
        loop.summing_capacitance(frequency, summing, output, feedback)


def test_summing_capacitance_of_bad_runs_fails():
    frequency = np.logspace(3, 10, 281)
    summing, output, feedback = injection_runs(frequency, 350e-15, 100e-15)
    with pytest.raises(loop.LoopError):
        loop.summing_capacitance(frequency, summing, output, feedback[:-1])
    with pytest.raises(loop.LoopError):
        loop.summing_capacitance(frequency, np.zeros_like(summing), output, feedback)
    with pytest.raises(loop.LoopError):
        loop.summing_capacitance(frequency[:100], summing[:100], output[:100], feedback[:100], at=1e6)


def test_garbled_injection_run_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "ota_sum_garbled.txt", ["frequency", "v(outp)", "v(outn)", "v(xdut.sump)"])
