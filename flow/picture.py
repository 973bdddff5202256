# ----------------------------------------------------------------------------
# picture.py: PNG of the routed controller from its GDS
# ----------------------------------------------------------------------------

import pya

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
