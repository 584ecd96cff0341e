# ==============================================================================
# plot_csa_core.py -- renders the drawn CSA core to a PNG
# ==============================================================================
# Run from the project root after make gds:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_csa_core.py

import os

import pya

LAYOUT     = "build/gds/csa_core.gds"
IMAGE      = "doc/plots/csa_core_layout.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH      = 1000
HEIGHT     = 1080

# Hidden layers
# The PCells' text and heat layers cover the devices with names.
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0)}

view = pya.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()

view.zoom_fit()
view.save_image(IMAGE, WIDTH, HEIGHT)
print("wrote %s" % IMAGE)
