import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import settling, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
ramp_end = 1e-6
band = 5e-3

data = waveform.read(folder / "startup.txt", ["time", "v(vbp)", "v(vbpc)", "v(vbnc)", "v(vcmi)", "v(outp)", "v(outn)"])
signals = {name: data[f"v({name})"] for name in ("vbp", "vbpc", "vbnc", "vcmi")}
signals["output_cm"] = (data["v(outp)"] + data["v(outn)"]) / 2

print(f"t_ready_us = {settling.ready_time(data['time'], signals, ramp_end, band) * 1e6:.3f}")
print(f"output_cm_v = {signals['output_cm'][-1]:.4f}")
print(f"vcmi_final_v = {signals['vcmi'][-1]:.4f}")
