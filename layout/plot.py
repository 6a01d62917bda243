#-------------------------------------------------------------------------------
# plot.py    PNG picture of a GDS layout
#-------------------------------------------------------------------------------

# Run as: klayout -zz -r plot.py -rd gds=FILE -rd png=FILE
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 600)
