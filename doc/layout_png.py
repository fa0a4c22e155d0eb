# ------------------------------------------------------------------------------
# layout_png.py  Renders the gincr_int1 layout as a small PNG
# ------------------------------------------------------------------------------
# Usage: layout_png.py GDS PNG [WIDTH]. Generated the committed
# doc/gincr_int1_layout.png through `make layout-png`.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
view.load_layout(gds, True)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(5.0, 5.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
