# ============================================================================
# core_png.py    Picture of the drawn column and replica
# ============================================================================
#
# Usage: $PYTHON_EXE scripts/core_png.py [layout folder] [picture]

import sys

import klayout.db as db
import klayout.lay as lay

folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
picture = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

# Both blocks side by side, 2 um apart
layout = db.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
x = 0.0
for name in ("rf_bitcol", "rf_replica"):
    part = db.Layout()
    part.read(f"{folder}/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0)))
    x += box.width() + 2.0
layout.write("build/core_layout.gds")

# Top view, wells and devices under the metals
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/core_layout.gds", True)
view.max_hier()
view.zoom_fit()
box = core.dbbox()
height = 1600
width = int(height * box.width() / box.height()) + 40
view.save_image(picture, width, height)
print(f"wrote {picture}, {width} x {height}")
