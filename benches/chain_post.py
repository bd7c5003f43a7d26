import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import commonmode, waveform

PERIOD = 142.857e-9
WARMUP = 2 * PERIOD
LEVEL = 0.85

folder = Path(os.environ["SIGNOFF_DIR"])
names = ["time"] + [f"v(o{k}{side})" for k in (1, 2, 3) for side in "pn"] + ["v(ph1e)", "v(ph2e)"]
data = waveform.read(folder / "chain.txt", names)

# an amplification ends when the next stage's top plates open on its early phase. That edge kicks
# the driving outputs by tens of mV in common mode, so the moment is taken just ahead of it.
amplify = {1: "v(ph2e)", 2: "v(ph1e)", 3: "v(ph2e)"}
errors = {
    stage: commonmode.errors(data["time"], data[clock], data[f"v(o{stage}p)"], data[f"v(o{stage}n)"], LEVEL, WARMUP)
    for stage, clock in amplify.items()
}
for stage, values in errors.items():
    print(f"cm_error_stage{stage}_mv = {1e3 * max(abs(values.min()), abs(values.max())):.2f}")
stage, error = commonmode.worst(errors)
print(f"cm_error_mv = {1e3 * abs(error):.2f}")
