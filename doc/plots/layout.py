# ------------------------------------------------------------------------------
# layout.py  writes doc/plots/ring_layout.png from the ring GDS
# ------------------------------------------------------------------------------
# Run from the project root after make layout:
#   klayout -zz -r doc/plots/layout.py
import os
import sys

import pya

GDS    = "build/layout/ring.gds"
PNG    = "doc/plots/ring_layout.png"
WIDTH  = 800
LAYERS = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"{GDS} is missing; run make layout first")
if not os.path.isfile(LAYERS):
    sys.exit(f"{LAYERS} is missing")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# height follows the drawing, so the ring keeps its shape
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)

if not os.path.isfile(PNG) or os.path.getsize(PNG) == 0:
    sys.exit(f"klayout wrote no {PNG}")
print(f"wrote {PNG}, {WIDTH} x {height} px, {box.width():.1f} x {box.height():.1f} um")
