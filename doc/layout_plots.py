#!/usr/bin/env python3
"""Pictures of the drawn blocks for the datasheet, rendered from their GDS with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# drawing layers only: markers, pins and texts would hide the devices
SHOWN = {1, 5, 6, 8, 10, 19, 29, 30, 31, 49, 50, 14, 128}


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_layer in SHOWN and properties.source_datatype == 0
        layer.next()
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="GDS:PNG")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()
    for pair in arguments.pairs:
        gds, png = pair.split(":")
        if not os.path.exists(gds):
            sys.exit(f"no layout {gds}; run make layout first")
        render(gds, png, arguments.width)
        print(f"wrote {png}")


if __name__ == "__main__":
    main()
