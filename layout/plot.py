#!/usr/bin/env python3
"""Picture of the V2D layout for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
colours = {
    (1, 0): ("#2f9e44", "Activ"), (31, 0): ("#e9ecef", "NWell"), (5, 0): ("#e03131", "GatPoly"),
    (128, 0): ("#f08c00", "PolyRes"), (8, 0): ("#1c7ed6", "Metal1"), (10, 0): ("#ae3ec9", "Metal2"),
    (30, 0): ("#5c940d", "Metal3"),
}

# Load the GDS flat and draw the main layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
layout = view.cellview(index).layout()
for (layer, datatype), (colour, name) in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5 if layer in (31, 30) else 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# Draw the whole block at its own aspect ratio
box = layout.top_cell().dbbox()
width = 2400
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(target, width, height, 0, 0, 0, box.enlarged(2, 2), False)
print(f"plot: {target} {width} x {height} from {source}")
