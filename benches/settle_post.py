import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import settling, waveform

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
amplify_start = 142.86e-9
# the converter's amplify window: 66 ns of the 71.4 ns half period
amplify_end = amplify_start + 66e-9

settled = {}
for case, name in (("d0", "settle.txt"), ("up", "settle_up.txt"), ("down", "settle_down.txt")):
    data = waveform.read(folder / name, ["time", "v(outp)", "v(outn)", "v(vrefp)", "v(vrefn)"])
    residue = data["v(outp)"] - data["v(outn)"]
    time = data["time"]

    # the outputs float in the gap before amplification, so the step is counted from the reset level
    settled[case] = settling.settle_time(time, residue, amplify_start, origin=0.0)
    final = residue[-1]
    overshoot = max(0.0, (residue[time > amplify_start] * np.sign(final)).max() - abs(final))
    reference = data["v(vrefp)"] - data["v(vrefn)"]
    before = np.interp(amplify_start, time, reference)
    window = (time >= amplify_start) & (time <= amplify_end)
    print(f"t_settle_{case}_ns = {settled[case] * 1e9:.2f}")
    print(f"residue_{case}_v = {final:.4f}")
    print(f"overshoot_{case}_pct = {100 * overshoot / abs(final):.2f}")
    print(f"ref_droop_{case}_mv = {1e3 * np.abs(reference[window] - before).max():.3f}")
    print(f"ref_droop_end_{case}_mv = {1e3 * abs(np.interp(amplify_end, time, reference) - before):.3f}")

print(f"t_settle_ns = {max(settled.values()) * 1e9:.2f}")
