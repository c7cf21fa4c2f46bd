#!/usr/bin/env python3
# Core layout picture
import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ("harcap_amp", "harcap_replica")


def main():
    parser = argparse.ArgumentParser(description="Draw harcap_amp and harcap_replica side by side as a PNG.")
    parser.add_argument("--layouts", default="build/layout", help="folder with the GDS files that make layout writes")
    parser.add_argument("--output", default="doc/harcap_core.png", help="PNG file to write")
    parser.add_argument("--width", type=int, default=1000, help="image width in pixels")
    args = parser.parse_args()

    # Read both cells into one layout
    layout = db.Layout()
    for cell in CELLS:
        path = os.path.join(args.layouts, f"{cell}.gds")
        print(f"reading {path}")
        layout.read(path)

    # Place them side by side, 20 um apart, under a new top cell
    top = layout.create_cell("harcap_core")
    x = 0
    for cell in CELLS:
        index = layout.cell(cell).cell_index()
        box = layout.cell(cell).bbox()
        top.insert(db.CellInstArray(index, db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(20 / layout.dbu)
    combined = os.path.join(args.layouts, "harcap_core.gds")
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(combined, options)

    # Render it with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(combined, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    bbox = top.dbbox()
    height = int(args.width * bbox.height() / bbox.width()) + 1
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({os.path.getsize(args.output)} bytes, {bbox.width():.1f} x {bbox.height():.1f} um)")


if __name__ == "__main__":
    main()
