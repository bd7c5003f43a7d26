import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import loop, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))


def injected(mode):
    sign = -1 if mode == "d" else 1
    runs = []
    for kind in ("v", "i"):
        data = waveform.read(folder / f"ota_{mode}{kind}.txt",
                             ["frequency", "v(outp)", "v(outn)", "i(vprobe_p)", "i(vprobe_n)"])
        runs.append(((data["v(outp)"] + sign * data["v(outn)"]) / 2,
                     (data["i(vprobe_p)"] + sign * data["i(vprobe_n)"]) / 2))
    frequency = data["frequency"].real
    return frequency, loop.tian(runs[0][0], runs[0][1], runs[1][0], runs[1][1])


frequency, differential = injected("d")
f_cross, margin = loop.crossover(frequency, differential)
_, common = injected("c")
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
