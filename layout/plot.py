"""Render the tulip_core GDS to a PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 700
# substrate, well and marker layers hide the devices, so only these are shown
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (128, 0),
         (36, 0), (126, 0)}


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT_GDS OUTPUT_PNG")
    plot(sys.argv[1], sys.argv[2])
