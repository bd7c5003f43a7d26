import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import flash, waveform

names = ["time", "v(inp)", "v(inn)", "v(o6p)", "v(o6n)", "v(p1e)", "v(p2e)", "v(f2)", "v(f1)", "v(f0)"]
data = waveform.read(Path(os.environ["SIGNOFF_DIR"]) / "review_flash.txt", names)

inputs, residues, codes = flash.conversions(
    data["time"], data["v(p2e)"], data["v(p1e)"],
    data["v(inp)"] - data["v(inn)"], data["v(o6p)"] - data["v(o6n)"],
    [data["v(f0)"], data["v(f1)"], data["v(f2)"]])
result = flash.figures(inputs, residues, codes)

print(f"flash_codes_seen = {result['codes_seen']}")
print(f"flash_monotonic = {result['monotonic']}")
print(f"flash_errors = {result['errors']}")
print(f"flash_conversions = {len(codes)}")
