import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gaincal import offset

SAMPLES = 30
WINDOW = (-67.0, 58.0)

run = Path(sys.argv[1])
target = Path(sys.argv[2])
CORNERS = sys.argv[3].split(",")

rows = []
for corner in CORNERS:
    values = np.array([offset.printed_figure(run / "spec/comp" / f"{corner}_sample_{n}" / "post.log", "offset_mv")
                       for n in range(1, SAMPLES + 1)])
    worst, margin = offset.window_margin(values, *WINDOW)
    mirrored = WINDOW[1] - np.abs(values).max()
    rows.append((corner, values.std(ddof=1), values.min(), values.max(), worst, margin, mirrored))

lines = [
    "Comparator offset at the corners",
    "================================",
    "",
    "The stage comparator's offset was simulated on the schematic with the comp",
    f"testbench at each corner, {SAMPLES} fixed-seed mismatch samples a corner, by",
    "``make comp-corners``, which also wrote this page. The corners are the four",
    "locked ones and the crossings of ``make crossings`` (benches/crossings.toml),",
    "the mixed-process ones among them. The offset is the shift of",
    "the +150 mV threshold. A stage tolerates a threshold shift of -67 mV to",
    "+58 mV, and the lower comparator, drawn as the mirror image, tolerates",
    "-58 mV to +67 mV. The margin is the distance of the worst sample inside",
    "the upper comparator's window, and the last column holds every sample",
    "against the tighter end (58 mV), as a comparator of either polarity must be.",
    "",
    ".. list-table::",
    "   :header-rows: 1",
    "",
    "   * - Corner",
    "     - Sigma (mV)",
    "     - Lowest (mV)",
    "     - Highest (mV)",
    "     - Worst sample (mV)",
    "     - Margin (mV)",
    "     - Margin, either comparator (mV)",
]
for corner, sigma, low, high, worst, margin, mirrored in rows:
    lines += [f"   * - {corner}"] + [f"     - {value:.2f}" for value in (sigma, low, high, worst, margin, mirrored)]
target.write_text("\n".join(lines) + "\n")
