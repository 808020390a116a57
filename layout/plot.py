#!/usr/bin/env python3
"""Core layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers drawn, bottom to top, with their fill colours
SHOWN = [
    ((64, 20), 0xb0b0b0), ((65, 20), 0x20a020), ((65, 44), 0x60c060), ((66, 20), 0xd02020),
    ((67, 20), 0x8080ff), ((68, 20), 0x2040e0), ((69, 20), 0xd080d0), ((70, 20), 0x20b0b0),
    ((89, 44), 0xe0a000), ((71, 20), 0x806020), ((72, 20), 0x404040),
]


def main(gds, png, height=1000):
    if not Path(gds).is_file():
        print(f"no layout at {gds}; run make layout first", file=sys.stderr)
        return 1
    print(f"plotting {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.clear_layers()

    # draw each layer as a hatched outline
    for (layer, datatype), colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer < 71 else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # frame the cell with a small margin, at its own aspect ratio
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    width = max(1, round(height * box.width() / box.height()))
    view.resize(width, height)
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"wrote {png} ({Path(png).stat().st_size // 1024} kB)", flush=True)
    return 0


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/layout/wadrota_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/core_layout.png"
    sys.exit(main(gds, png))
