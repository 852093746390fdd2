# Run as: klayout -zz -rd gds=FINAL.gds -rd png=OUT.png -r flow/layout_image.py
import os

import pya

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LAYER_PROPERTIES = os.path.join(FLOW_HOME, "platforms", "sky130hd", "sky130hd.lyp")
SIZE = 900

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# Fill and well layers hide the routing at this size, so only diffusion, poly and metal are drawn.
shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    layer.next()

view.save_image_with_options(png, SIZE, SIZE, 0, 0, 0, pya.DBox(), True)
