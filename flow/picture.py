# ----------------------------------------------------------------------------
# picture.py: PNG of the routed controller from its GDS
# ----------------------------------------------------------------------------

import pya

METALS = {20, 30, 40, 50, 60, 70, 80, 90}

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()

# M2 and above alone, since the cells' own layers and M1 hide the wiring at this size
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.source_layer in METALS and properties.source_datatype == 0
    layer.next()

view.zoom_fit()
view.save_image(png, 640, 640)
