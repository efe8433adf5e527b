#!/usr/bin/env python3
"""Draw doc/layout.png from the built GDS of pa_feed, which holds pa_core and its feed metal.

Runs with the klayout module: $PYTHON_EXE doc/layout_png.py [GDS] [PNG]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers only; implants and markers would hide the devices
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (75, 20)}

WIDTH = 1400
HEIGHT = 560


def main(gds, png):
    if not Path(gds).is_file():
        print(f"layout_png: {gds} does not exist; run make layout", file=sys.stderr)
        return 1
    if not PROPERTIES.is_file():
        print(f"layout_png: no layer properties at {PROPERTIES}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    size = Path(png).stat().st_size
    if size > 200_000:
        print(f"layout_png: {png} is {size} bytes, above 200 kB", file=sys.stderr)
        return 1
    print(f"wrote {png} ({size} bytes)")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    gds = arguments[0] if arguments else ROOT / "build/layout/pa_feed.gds"
    png = arguments[1] if len(arguments) > 1 else ROOT / "doc/layout.png"
    sys.exit(main(gds, png))
