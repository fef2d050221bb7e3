#!/usr/bin/env python3
"""Usage: $PYTHON_EXE scripts/layout_png.py CELL.gds OUT.png [WIDTH_PX]"""
import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 4):
    sys.exit(__doc__.strip())
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) == 4 else 600
if not os.path.isfile(gds):
    sys.exit(f"no such GDS: {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
