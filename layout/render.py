import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
shown = {"diff", "tap", "nwell", "poly", "met1", "met2", "met3", "met4", "capm"}

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# only the drawing layers that show the floorplan
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = node.source_layer >= 0 and node.name.split(".")[0].split(" ")[0] in shown and node.source_datatype in (20, 44, 16)
    properties.next()

view.zoom_fit()
view.save_image(png, 900, 1000)
