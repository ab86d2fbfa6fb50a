import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
longest = int(sys.argv[3]) if len(sys.argv) > 3 else 600

view = lay.LayoutView()
for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                   ("text-visible", "false"), ("cell-box-visible", "false")):
    view.set_config(key, value)
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# LAYERS SHOWN
# Implants, markers and pin shapes hide the devices at this scale.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(iterator, properties)
    iterator.next()

box = view.cellview(0).cell.dbbox()
box = box.enlarged(box.width() * 0.02, box.height() * 0.02)
ratio = box.height() / box.width()
width, height = (longest, round(longest * ratio)) if ratio < 1 else (round(longest / ratio), longest)
view.zoom_box(box)
view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
