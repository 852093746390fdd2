# Run from the project root: klayout -zz -r layout/qdiv_png.py
import os

import pya

SOURCE = "build/layout/qdiv.gds"
TARGET = "doc/plots/qdiv_layout.png"

# LAYERS
# GDS layer, datatype, fill colour, stipple index
LAYERS = [
    (64, 20, 0x80a0ff, 1),   # nwell
    (65, 20, 0x40c040, 1),   # diffusion
    (66, 20, 0xe04040, 0),   # poly
    (67, 20, 0x9060c0, 1),   # local interconnect
    (68, 20, 0x4080ff, 2),   # metal1
    (69, 20, 0xff60c0, 3),   # metal2
    (70, 20, 0x40d0d0, 5),   # metal3
    (89, 44, 0xffa040, 4),   # MiM capacitor
    (71, 20, 0xe0e040, 9),   # metal4
]

if not os.path.exists(SOURCE):
    raise SystemExit(f"qdiv_png: {SOURCE} is missing; run layout/qdiv.tcl in Magic first")

view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
for layer, datatype, colour, stipple in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, 1400, 900)
