import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import loop, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))

# cs and cf are 7 and 5 of the same unit
CS_OVER_CF = 7 / 5

frequency, differential = loop.probed_loop(folder, "d")
f_cross, margin = loop.crossover(frequency, differential)
_, common = loop.probed_loop(folder, "c")
f_cross_cm, margin_cm = loop.crossover(frequency, common)

data = waveform.read(folder / "ota_dv.txt", ["v(oap)", "v(oan)", "v(xdut.sump)", "v(xdut.sumn)"])
summing = data["v(xdut.sump)"] - data["v(xdut.sumn)"]
gain = loop.low_frequency_gain_db(frequency, data["v(oap)"] - data["v(oan)"], summing, at=1e4)

# the feedback factor comes from the current run, where the loop is whole
data = waveform.read(folder / "ota_di.txt", ["v(outp)", "v(outn)", "v(xdut.sump)", "v(xdut.sumn)"])
feedback = (data["v(xdut.sump)"] - data["v(xdut.sumn)"]) / (data["v(outp)"] - data["v(outn)"])
beta = abs(feedback[loop.nearest(frequency, 1e6)])

data = waveform.read(folder / "ota_sum.txt", ["frequency", "v(outp)", "v(outn)", "v(xdut.sump)", "v(xdut.sumn)"])
total = loop.summing_capacitance(data["frequency"], data["v(xdut.sump)"] - data["v(xdut.sumn)"],
                                 data["v(outp)"] - data["v(outn)"], feedback)
parasitic = total * (1 - (1 + CS_OVER_CF) * beta)

frequency_cal, calibrating = loop.probed_loop(folder, "d", run="ota_cal")
f_cross_cal, margin_cal = loop.crossover(frequency_cal, calibrating)
_, calibrating_cm = loop.probed_loop(folder, "c", run="ota_cal")
f_cross_cal_cm, margin_cal_cm = loop.crossover(frequency_cal, calibrating_cm)
frequency_pass, passing = loop.probed_loop(folder, "d", run="ota_pass")
f_cross_pass, margin_pass = loop.crossover(frequency_pass, passing)
frequency_sample, sampling = loop.probed_loop(folder, "c", run="ota_smp")
f_cross_sample, margin_sample = loop.crossover(frequency_sample, sampling)

print(f"dc_gain_db = {gain:.2f}")
print(f"pm_deg = {margin:.2f}")
print(f"crossover_mhz = {f_cross / 1e6:.1f}")
print(f"cmfb_pm_deg = {margin_cm:.2f}")
print(f"cmfb_crossover_mhz = {f_cross_cm / 1e6:.1f}")
print(f"beta = {beta:.3f}")
print(f"csum_ff = {parasitic * 1e15:.1f}")
print(f"cf_ff = {beta * total * 1e15:.1f}")
print(f"pm_cal_deg = {margin_cal:.2f}")
print(f"crossover_cal_mhz = {f_cross_cal / 1e6:.1f}")
print(f"cmfb_pm_cal_deg = {margin_cal_cm:.2f}")
print(f"pm_pass_deg = {margin_pass:.2f}")
print(f"crossover_pass_mhz = {f_cross_pass / 1e6:.1f}")
print(f"cmfb_pm_sample_deg = {margin_sample:.2f}")
print(f"cmfb_crossover_sample_mhz = {f_cross_sample / 1e6:.1f}")
