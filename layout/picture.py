import os
from pathlib import Path

import pya

SOURCE = Path(globals().get("gds", "build/layout/core.gds"))
PICTURE = Path(globals().get("png", "doc/core_layout.png"))
WIDTH = int(globals().get("width", 900))

# Drawn layers and metal labels only, since implants and blockages would cover the devices.
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
index = view.load_layout(str(SOURCE), "sg13g2")
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN or \
        (layer.source_datatype == 25 and layer.source_layer in {8, 10, 30, 126})
box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
PICTURE.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PICTURE), WIDTH, height)
