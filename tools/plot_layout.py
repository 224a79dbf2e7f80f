#!/usr/bin/env python3
"""Generates doc/plots/core_layout.png from build/gds/core.gds (run after make layout)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# layer, datatype, fill colour, stipple index; drawn bottom to top
STYLE = [
    (64, 20, 0x8fbc8f, 1),   # nwell
    (65, 20, 0x2e8b57, 0),   # diff
    (65, 44, 0x6b8e23, 0),   # tap
    (125, 44, 0xdaa520, 5),  # lvtn
    (66, 20, 0xd03030, 0),   # poly
    (66, 13, 0xff8c00, 0),   # poly resistor body
    (67, 20, 0x9370db, 2),   # li
    (68, 20, 0x1e90ff, 2),   # met1
    (69, 20, 0xff69b4, 3),   # met2
    (70, 20, 0x20b2aa, 3),   # met3
    (89, 44, 0x708090, 8),   # capm
    (71, 20, 0xb8860b, 4),   # met4
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "core.gds"
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "plots" / "core_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, stipple in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), 900, 900, 1, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
