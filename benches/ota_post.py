import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import loop, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


frequency, differential = loop.probed_loop(folder, "d")
f_cross, margin = loop.crossover(frequency, differential)
_, common = loop.probed_loop(folder, "c")
f_cross_cm, margin_cm = loop.crossover(frequency, common)

data = waveform.read(folder / "ota_dv.txt", ["v(oap)", "v(oan)", "v(xdut.sump)", "v(xdut.sumn)"])
summing = data["v(xdut.sump)"] - data["v(xdut.sumn)"]
gain = loop.low_frequency_gain_db(frequency, data["v(oap)"] - data["v(oan)"], summing, at=1e4)

# the feedback factor comes from the current run, where the loop is whole
data = waveform.read(folder / "ota_di.txt", ["v(outp)", "v(outn)", "v(xdut.sump)", "v(xdut.sumn)"])
summing = data["v(xdut.sump)"] - data["v(xdut.sumn)"]
feedback = -loop.low_frequency_gain_db(frequency, data["v(outp)"] - data["v(outn)"], summing, at=1e6)

print(f"dc_gain_db = {gain:.2f}")
print(f"pm_deg = {margin:.2f}")
print(f"crossover_mhz = {f_cross / 1e6:.1f}")
print(f"cmfb_pm_deg = {margin_cm:.2f}")
print(f"cmfb_crossover_mhz = {f_cross_cm / 1e6:.1f}")
print(f"beta = {10 ** (feedback / 20):.3f}")
