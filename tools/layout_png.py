#!/usr/bin/env python3
"""Render the drawn dac_array to a small PNG with the kit's layer colours."""
import argparse
import os

import klayout.lay as lay

# layers shown, drawn purpose only (GDS numbers of the kit)
SHOWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    wanted = set(SHOWN.values())
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in wanted
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
