import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
strip_um = float(sys.argv[3])

layout = db.Layout()
layout.read(gds)
column = layout.cell("lst_column")
bbox = column.dbbox()

# the whole column lying on its side, the sense strip twice as large below it
strip = layout.clip(column.cell_index(), db.DBox(bbox.left, bbox.bottom, bbox.right, strip_um))
sheet = layout.create_cell("sheet")
rotate = db.DCplxTrans(1.0, 90, False, 0, 0)
sheet.insert(db.DCellInstArray(column.cell_index(), rotate))
zoom = db.DCplxTrans(2.0, 90, False, 0, -2 * bbox.width() - 8)
sheet.insert(db.DCellInstArray(strip, zoom))

path = os.path.join(os.path.dirname(os.path.abspath(gds)), "sheet.gds")
layout.write(path)

view = lay.LayoutView()
view.load_layout(path)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
for cell in view.active_cellview().layout().each_cell():
    if cell.name == "sheet":
        view.active_cellview().cell = cell
view.zoom_fit()
view.save_image(png, 1600, 420)
