import sys

import klayout.db as db
import klayout.lay as lay

# Draws a GDS file as a small PNG with the kit's layer colours
if len(sys.argv) != 4:
    sys.exit("usage: picture.py LAYOUT.gds LAYER_PROPERTIES.lyp OUTPUT.png")
layout_path, properties, output = sys.argv[1:]
view = lay.LayoutView()
view.load_layout(layout_path, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(output, 640, 960)
