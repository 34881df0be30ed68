# Draw a GDS cell to a PNG with the kit's layer colours (KLayout in batch).
# usage: $PYTHON_EXE scripts/layout_png.py CELL.gds CELL OUT.png [WIDTH_PX]
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 4:
    sys.exit("usage: layout_png.py CELL.gds CELL OUT.png [WIDTH_PX]")
gds, cell, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 1200
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
layout = view.active_cellview().layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"no cell {cell} in {gds}")
view.active_cellview().cell = top
view.max_hier()
view.zoom_fit()
box = top.dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, cell {box.width():.2f} x {box.height():.2f} um")
