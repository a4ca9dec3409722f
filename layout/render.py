#!/usr/bin/env python3
# ==============================================================================
# render.py  PNG and area of a drawn block from its GDS
# ==============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown
# Wells, diffusion, poly, contacts and metals; the implant and marker layers
# would cover the devices in flat colour.
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44),
         (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (89, 44)}


def area_of(path, cell_name):
    """Return the width and height in um of the top cell's bounding box."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise ValueError(f"cell {cell_name} in {path} is empty")
    return box.width(), box.height()


def render(path, cell_name, png, width, height):
    """Write a PNG of the cell with the kit's layer colours."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(path, True)
    view.select_cell(view.cellview(index).layout().cell(cell_name).cell_index(), index)
    view.load_layer_props(LAYER_PROPERTIES)
    shown = view.begin_layers()
    while not shown.at_end():
        node = shown.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        shown.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()

    try:
        width, height = area_of(args.gds, args.cell)
        # Picture in the block's own proportions, plus a small margin
        rows = max(100, round(args.pixels * height / width * 1.05))
        render(args.gds, args.cell, args.png, args.pixels, rows)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"render: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell}: {width:.2f} x {height:.2f} um, "
          f"{width * height:.0f} um2, drawn from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
