"""Draws doc/plots/cdta_l1.png from build/gds/cdta_l1.gds.

    klayout -zz -r doc/plot_layout.py
"""

import os

import pya

GDS = "build/gds/cdta_l1.gds"
PNG = "doc/plots/cdta_l1.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20), (125, 44)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# only the drawn layers that show the plan
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.zoom_fit()
view.save_image(PNG, 900, 810)
