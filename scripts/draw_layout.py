#!/usr/bin/env python3
# Layout pictures of the drawn leaves
import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ("harcap_amp", "harcap_replica", "harcap_switch", "harcap_inject", "harcap_comp")


def draw(path, output, height):
    """Render one GDS file with the kit's layer colours, scaled to a fixed height in pixels."""
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    width = int(height * box.width() / box.height()) + 1
    view.save_image(output, width, height)
    return box


def main():
    parser = argparse.ArgumentParser(description="Draw each drawn leaf of harcap as a PNG.")
    parser.add_argument("--layouts", default="build/layout", help="folder with the GDS files that make layout writes")
    parser.add_argument("--out", default="doc", help="folder for layout_CELL.png")
    parser.add_argument("--height", type=int, default=600, help="image height in pixels")
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to draw")
    args = parser.parse_args()

    for cell in args.cells:
        path = os.path.join(args.layouts, f"{cell}.gds")
        print(f"reading {path}")
        if not os.path.isfile(path):
            raise SystemExit(f"draw_layout: no layout {path}; run make layout")
        output = os.path.join(args.out, f"layout_{cell}.png")
        box = draw(path, output, args.height)
        print(f"wrote {output} ({os.path.getsize(output)} bytes, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
