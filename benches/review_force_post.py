import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import forcing, waveform

folder = Path(os.environ["SIGNOFF_DIR"])
names = ["time", "v(o2p)", "v(o2n)", "v(p1e)"]

runs = {}
for name in ("toggled", "static"):
    data = waveform.read(folder / f"review_force_{name}.txt", names)
    # the first amplify phase follows the operating point, not a sample
    runs[name] = forcing.residues(data["time"], data["v(p1e)"], data["v(o2p)"] - data["v(o2n)"])[1:]

print(f"force_error_pct = {forcing.error_pct(runs['toggled'], runs['static']):.4f}")
print(f"force_step_v = {runs['static'].max() - runs['static'].min():.4f}")
