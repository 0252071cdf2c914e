# klayout -zz -r layout/picture.py -rd gds=build/gds/ambef_ota.gds,build/gds/ambef_bias.gds -rd png=doc/ota_layout.png
import os

import pya

# cells stacked from the bottom, centred on one axis
layout = pya.Layout()
top = layout.create_cell("picture")
y = 0
for path in gds.split(","):
    part = pya.Layout()
    part.read(path)
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(-box.center().x, y - box.bottom)))
    y += box.height() + 8000

view = pya.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 1000)
