# Layout picture of one cell

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Read the arguments
if len(sys.argv) != 3:
    sys.exit("usage: python3 gen/picture.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit("picture.py: no file %s" % gds)

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(layer_props):
    sys.exit("picture.py: no layer properties at %s" % layer_props)
view.load_layer_props(layer_props)

# Show every level of the hierarchy and fit the top cell
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 900)
print("wrote %s" % png)
