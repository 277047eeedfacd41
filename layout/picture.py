import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Implants and markers would hide the floorplan, so only these layers are drawn.
SHOWN = {(1, 0), (5, 0), (8, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
height = 900
view.save_image_with_options(PNG, round(height * box.width() / box.height()), height, 0, 2, 0, box, False)
