import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import settling, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
amplify_start = 142.86e-9

data = waveform.read(folder / "settle.txt", ["time", "v(outp)", "v(outn)"])
residue = data["v(outp)"] - data["v(outn)"]
time = data["time"]

# the outputs float in the gap before amplification, so the step is counted from the reset level
settle = settling.settle_time(time, residue, amplify_start, origin=0.0)
print(f"t_settle_ns = {settle * 1e9:.2f}")

final = residue[-1]
overshoot = max(0.0, (residue[time > amplify_start] * np.sign(final)).max() - abs(final))
print(f"residue_v = {final:.4f}")
print(f"overshoot_pct = {100 * overshoot / abs(final):.2f}")
