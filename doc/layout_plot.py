#!/usr/bin/env python3
"""Generates doc/img/mdac_core_layout.png from build/gds/mdac_core.gds (make layout first).

Run with $PYTHON_EXE, which has the klayout module.
"""

import os
import sys
from pathlib import Path

import klayout.lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/mdac_core.gds"
IMAGE = ROOT / "doc/img/mdac_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    for path in (GDS, LAYERS):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    view = klayout.lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()

    # nwell, metal3, metal4 and the MIM layer hollow, so that the devices show through them
    for layer in view.each_layer():
        if layer.source_layer in (64, 71) or (layer.source_layer, layer.source_datatype) in ((89, 44), (70, 20)):
            layer.dither_pattern = 1
        layer.frame_color = layer.fill_color
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(str(IMAGE), 700, 1000)
    print(f"wrote {IMAGE.relative_to(ROOT)}: {IMAGE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
