#!/usr/bin/env python3
"""Renders the drawn core from its GDS into a small PNG for the docs."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour: metals and the devices underneath
LAYERS = [
    (1, 0, 0x4CAF50, "Activ"),
    (5, 0, 0xE53935, "GatPoly"),
    (31, 0, 0xBDBDBD, "NWell"),
    (8, 0, 0x1E88E5, "Metal1"),
    (10, 0, 0x8E24AA, "Metal2"),
    (30, 0, 0xFB8C00, "Metal3"),
    (50, 0, 0x00ACC1, "Metal4"),
    (67, 0, 0x6D4C41, "Metal5"),
    (36, 0, 0xFDD835, "MIM"),
    (126, 0, 0x546E7A, "TopMetal1"),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CORE.gds OUT.png")
    gds, png = Path(sys.argv[1]), Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot_layout: no GDS at {gds}")

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} has an empty top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)

    width = 900
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
