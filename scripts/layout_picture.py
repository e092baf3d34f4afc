#!/usr/bin/env python3
"""PNG of the timer core layout"""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers worth seeing, as (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x3060c0),   # nwell
    (65, 20, 0x40a040),   # diffusion
    (66, 20, 0xc03030),   # poly
    (67, 20, 0x9090c0),   # local interconnect
    (68, 20, 0x2080e0),   # metal1
    (69, 20, 0xd0a020),   # metal2
    (70, 20, 0x30c0a0),   # metal3
    (71, 20, 0xc060c0),   # metal4
    (89, 44, 0xe0e0e0),   # MIM
]


def main(gds, png, width=420):
    print(f"drawing {gds} into {png}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    box = view.cellview(index).layout().top_cell().dbbox()
    view.zoom_box(box)
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
