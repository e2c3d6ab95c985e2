# usage: $PYTHON_EXE doc/plot_layout.py GDS PNG [X1 X2]
# KLayout renders the layout with the kit's layer colours; its scripting language is Python.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
span = [float(x) for x in sys.argv[3:5]]
if not os.path.isfile(gds):
    sys.exit(f"plot_layout.py: no layout {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# the wells and implants hide the devices, so only active, poly, contacts, metals and vias show
shown = {1, 5, 6, 8, 10, 19, 29, 30, 49, 50, 66, 67}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_layer in shown and props.source_datatype == 0
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
if span:
    view.zoom_box(db.DBox(span[0], -0.2, span[1], 7.4))
width = 2400
height = int(width * 7.6 / (span[1] - span[0] if span else 142.2))
view.save_image(png, width, height)
