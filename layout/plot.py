import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Implants, markers and cell outlines hide the devices at this scale.
hidden = {(93, 44), (94, 20), (95, 20), (86, 20), (235, 4), (81, 4), (66, 13), (64, 20), (122, 16)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().layout().top_cell().dbbox()
width = 1400
height = int(width * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(2, 4))
view.save_image(png, width, height)
