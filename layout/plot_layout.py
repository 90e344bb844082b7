#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py    PNG of the drawn slicer pair
# -----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, by GDS layer and datatype
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly",
    (66, 44): "licon", (67, 20): "li1", (67, 44): "mcon", (68, 20): "met1",
    (68, 44): "via", (69, 20): "met2", (69, 44): "via2", (70, 20): "met3",
    (70, 44): "via3", (71, 20): "met4",
}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="slicer_pair")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"plot_layout: no such file {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layer_file):
        sys.exit(f"plot_layout: no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {args.gds}")
    view.select_cell(cell.cell_index(), 0)
    view.load_layer_props(layer_file)

    # hide implants, markers and text layers that only clutter the picture
    shown = set(SHOWN)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
