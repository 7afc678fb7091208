# ============================================================================
# layout_png.py  picture of a drawn block from its GDS
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if len(sys.argv) not in (3, 4):
    sys.exit("usage: layout_png.py BLOCK.gds OUT.png [WIDTH]")
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) == 4 else 1200
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.isfile(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

top = view.active_cellview().layout().top_cell()
box = top.dbbox()
if box.empty():
    sys.exit(f"{gds} is empty")
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px, {box.width():.1f} um x {box.height():.1f} um")
