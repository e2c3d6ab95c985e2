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

# a span is a stretch of the row; without one the whole cell is shown
box = view.cellview(0).cell.dbbox().enlarged(0.2, 0.2)
if span:
    box = db.DBox(span[0], -0.2, span[1], 7.4)
view.zoom_box(box)
width = 2400 if box.height() < 20 else 900
view.save_image(png, width, int(width * box.height() / box.width()))
