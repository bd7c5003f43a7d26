import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import offset, waveform

THRESHOLD = 0.150

columns = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "comp.txt",
                        ["time", "v(clk)", "v(q)", "v(inp)", "v(inn)", "v(t75p)", "v(t75n)"])
time = columns["time"]
signal = columns["v(inp)"] - columns["v(inn)"]
threshold = columns["v(t75p)"] - columns["v(t75n)"]

inputs, bits = offset.decisions(time, columns["v(clk)"], signal, columns["v(q)"])
rising, falling = offset.ramp_flip_points(inputs, bits)

print(f"offset_mv = {1e3 * ((rising + falling) / 2 - THRESHOLD):.3f}")
print(f"hysteresis_mv = {1e3 * (rising - falling):.3f}")
print(f"tap_error_mv = {1e3 * (offset.settled_mean(time, threshold) - THRESHOLD):.3f}")
delays = offset.decision_delays(time, columns["v(clk)"], columns["v(q)"])
if len(delays) == 0:
    sys.exit("the output never changed")
print(f"decision_ns = {1e9 * delays.max():.3f}")
print(f"kickback_mv = {1e3 * offset.peak_deviation(time, threshold):.3f}")
