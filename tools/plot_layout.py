#!/usr/bin/env python3
"""Generates doc/plots/core_layout.png from build/gds/core.gds (run after make layout); with
--block NAME, doc/plots/NAME_layout.png from build/gds/NAME.gds; and with --register GDS,
doc/plots/register_layout.png from the select register's routed GDS."""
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

# standard cells: diffusion, poly and the routing, solid, which keeps the PNG small
REGISTER_STYLE = [(layer, datatype, colour, 0) for layer, datatype, colour, _ in STYLE
                  if (layer, datatype) in {(65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20)}]


def plot(gds, out, style, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, stipple in style:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    # the longer side gets the pixels, the shorter its share, plus a margin
    box = view.cellview(0).layout().top_cell().dbbox()
    width, height = (pixels, round(pixels * box.height() / box.width())) if box.width() >= box.height() \
        else (round(pixels * box.width() / box.height()), pixels)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width + 20, height + 20, 1, 2, 0, db.DBox(), False)


def main(arguments):
    if arguments[:1] == ["--register"]:
        if len(arguments) != 2 or not Path(arguments[1]).is_file():
            sys.exit("usage: plot_layout.py --register GDS (an existing file)")
        plot(Path(arguments[1]), ROOT / "doc" / "plots" / "register_layout.png", REGISTER_STYLE, 500)
        return
    if arguments[:1] == ["--block"]:
        gds = ROOT / "build" / "gds" / f"{arguments[1]}.gds" if len(arguments) == 2 else None
        if gds is None or not gds.is_file():
            sys.exit("usage: plot_layout.py --block NAME (with build/gds/NAME.gds drawn)")
        plot(gds, ROOT / "doc" / "plots" / f"{arguments[1]}_layout.png", STYLE, 600)
        return
    gds = Path(arguments[0]) if arguments else ROOT / "build" / "gds" / "core.gds"
    out = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc" / "plots" / "core_layout.png"
    plot(gds, out, STYLE, 900)


if __name__ == "__main__":
    main(sys.argv[1:])
