# klayout -zz -r doc/tile.py -rd gds=build/gds/rhcam_tile.gds -rd png=doc/tile.png
import os

import pya

root = os.environ.get("PDK_ROOT", "/opt/pdk")
layers = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

view.zoom_fit()
view.save_image(png, 600, 800)
