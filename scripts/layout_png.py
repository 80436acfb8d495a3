#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py  Picture of a GDS in the kit's layer colours
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

SHOWN = ["64/18", "64/20", "65/20", "65/44", "66/20", "86/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(args.layers)
    for layer in view.each_layer():
        layer.visible = layer.source.split("@")[0] in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
    height = int(args.width * box.height() / box.width())
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 1, 2, 0, box, False)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
