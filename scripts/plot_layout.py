#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# DRAWN LAYERS
# (layer, datatype), name and fill colour; implants, markers and pins are left out.
SHOWN = [
    ((64, 20), "nwell", 0xC8C8A0),
    ((65, 20), "diff", 0x30A030),
    ((65, 44), "tap", 0x208080),
    ((66, 20), "poly", 0xD03030),
    ((67, 20), "li", 0x9050C0),
    ((68, 20), "met1", 0x3060E0),
    ((69, 20), "met2", 0xE08020),
    ((70, 20), "met3", 0x20B0B0),
    ((89, 44), "capm", 0x806040),
    ((71, 20), "met4", 0xB03080),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a GDS for the documentation.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="mf_core")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.gds):
        print(f"plot_layout: no GDS at {arguments.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(arguments.cell)
    if cell is None:
        print(f"plot_layout: {arguments.gds} has no cell {arguments.cell}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), 0)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for (number, datatype), name, colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2 if name not in ("nwell", "met3", "met4") else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.save_image_with_options(arguments.png, arguments.width, height, 1, 1, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
