# run as: klayout -zz -rd gds=GDS -rd png=PNG [-rd width=PIXELS] -r layout/picture.py
import os

import pya

WIDTH = int(globals().get("width", 1400))
MARGIN = 2.0

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
