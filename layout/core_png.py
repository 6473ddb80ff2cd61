# ------------------------------------------------------------------------------
# core_png.py  --  picture of the drawn core for the notes
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# implant and marker layers, which would cover the devices
HIDDEN = {(189, 4), (111, 0), (28, 0), (7, 0), (14, 0), (52, 0)}

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(LYP)
view.max_hier()

layout = view.cellview(0).layout()
for props in view.each_layer():
    key = (props.source_layer, props.source_datatype)
    props.visible = key not in HIDDEN and layout.find_layer(*key) is not None
    if key == (128, 0):
        props.dither_pattern = 0

box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
width = 1100
view.zoom_box(box)
view.save_image(target, width, round(width * box.height() / box.width()))
