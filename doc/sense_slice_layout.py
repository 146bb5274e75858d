# Generates doc/sense_slice_layout.png from build/layout/sense_slice.gds (make layout first):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/sense_slice_layout.py

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "layout", "sense_slice.gds"))
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# portrait, the slice is 6.6 um wide and about 44.5 um tall
view.save_image(os.path.join(root, "doc", "sense_slice_layout.png"), 330, 2224)
