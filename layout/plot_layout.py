# Generates a layout plot (doc/mixer_core_layout.png, doc/mixer_analog_layout.png) from a GDS; make layout runs it
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Drawing layers only: implants, markers and label purposes clutter the plot
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (75, 20), (89, 44)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.zoom_fit()
view.save_image(png, 900, 1100)
