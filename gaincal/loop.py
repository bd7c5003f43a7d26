"""Loop gain from Tian's double injection, and the figures read from it."""

import numpy as np

from gaincal import waveform


class LoopError(ValueError):
    pass


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T from the two injection runs at one break point.

    v_* is the voltage on the load side of the break and i_* the current through the probe
    source from the load side to the driver side, in the voltage run and in the current run.
    T is positive at low frequency for negative feedback.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].size == 0:
        raise LoopError("injection runs differ in length or are empty")
    a, b, c, d = arrays
    return -1.0 / (1.0 - 1.0 / (2.0 * (b * c - a * d) + a + d))


def crossover(frequency, gain):
    """Frequency and phase margin where |gain| first falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size != gain.size or frequency.size < 2:
        raise LoopError("frequency and gain differ in length")
    if not np.all(np.diff(frequency) > 0):
        raise LoopError("frequency does not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls to 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    # negative feedback lies within about 90 degrees of 0 at the lowest frequency, where a bias
    # resistor on the summing nodes can add some lead
    if not -0.6 * np.pi < phase[0] < 0.45 * np.pi:
        raise LoopError("loop gain is not negative feedback at the lowest frequency")
    log_f = np.log10(frequency[k - 1 : k + 1])
    log_m = np.log10(magnitude[k - 1 : k + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    f_cross = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    phase_cross = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return f_cross, 180.0 + np.degrees(phase_cross)


def nearest(frequency, at):
    """Index of the sweep point nearest to a frequency inside the sweep."""
    frequency = np.asarray(frequency).real.astype(float)
    if frequency.size == 0 or at < frequency[0] or at > frequency[-1]:
        raise LoopError(f"{at} Hz lies outside the sweep")
    return int(np.argmin(np.abs(np.log(frequency / at))))


def low_frequency_gain_db(frequency, output, summing, at=1e5):
    """OTA gain from the summing-node difference to the output difference, read at one frequency."""
    k = nearest(frequency, at)
    if abs(summing[k]) == 0:
        raise LoopError("no signal on the summing nodes")
    return 20 * np.log10(abs(output[k]) / abs(summing[k]))


def summing_capacitance(frequency, summing, output, feedback, current=1.0, at=1e6):
    """Total capacitance of one summing node (cs, cf and the parasitic), read at one frequency.

    current is injected into one summing node and its negative into the other, and summing and
    output are the differential voltages of that run. feedback is v_sum / v_out of a run that
    injects nothing into the summing nodes. With y_ss the node's own admittance and y_so its
    admittance to the output, i = y_ss v_sum + y_so v_out and y_so = -feedback y_ss.
    """
    arrays = [np.asarray(x) for x in (frequency, summing, output, feedback)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise LoopError("injection and feedback runs differ in length")
    frequency = arrays[0].real.astype(float)
    summing, output, feedback = (a.astype(complex) for a in arrays[1:])
    k = nearest(frequency, at)
    if summing[k] == 0:
        raise LoopError("no signal on the summing nodes")

    admittance = current / (summing[k] / 2) / (1 - feedback[k] * output[k] / summing[k])
    capacitance = admittance / (2j * np.pi * frequency[k])
    if capacitance.real <= 0 or abs(capacitance.imag) > 0.05 * capacitance.real:
        raise LoopError(f"summing node admittance is not a capacitance ({capacitance:.3g} F)")
    return capacitance.real


def probed_loop(folder, mode, run="ota"):
    """Loop gain of the ota bench's probe runs: mode "d" (differential) or "c" (common mode)."""
    sign = -1 if mode == "d" else 1
    runs = []
    for kind in ("v", "i"):
        data = waveform.read(folder / f"{run}_{mode}{kind}.txt",
                             ["frequency", "v(outp)", "v(outn)", "i(vprobe_p)", "i(vprobe_n)"])
        runs.append(((data["v(outp)"] + sign * data["v(outn)"]) / 2,
                     (data["i(vprobe_p)"] + sign * data["i(vprobe_n)"]) / 2))
    return data["frequency"].real, tian(runs[0][0], runs[0][1], runs[1][0], runs[1][1])
