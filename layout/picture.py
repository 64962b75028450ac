# ----------------------------------------------------------------------------
# picture.py
# Plot of the drawn residue stage for the documents
# ----------------------------------------------------------------------------

# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900
HEIGHT = 1400

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, WIDTH, HEIGHT)
