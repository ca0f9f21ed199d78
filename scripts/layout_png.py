#!/usr/bin/env python3
"""Picture of the drawn capacitor array for the documentation."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/keesar_cdac.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/keesar_cdac_layout.png"

# sky130 layer, colour, KLayout stipple (0 solid, 5 sparse dots), later entries drawn on top
LAYERS = [
    ((65, 44), "tap", 0x7a5230, 0),
    ((69, 20), "met2 shield", 0x9aa0a8, 5),
    ((68, 20), "met1 tracks", 0x2e8b57, 0),
    ((70, 20), "met3 bottom plates", 0x4682b4, 0),
    ((89, 44), "capm", 0xf0c000, 0),
    ((71, 20), "met4 top plate and X", 0xc81e1e, 0),
    ((72, 20), "met5 X", 0x8a2be2, 0),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), name, colour, stipple in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 800, 980, 1, 1, 0, db.DBox(), False)
