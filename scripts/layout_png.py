"""Layout pictures of the drawn blocks

Draws doc/CELL_layout.png for each CELL.gds in build/layout, or for the cells
named on the command line, at 1600 pixels across.
"""

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Implant, marker and text layers hide the devices, so only wells, diffusion,
# poly and metals are shown.
SHOWN = {(64, 20), (64, 18), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (75, 20)}
WIDTH = 1600


def draw(cell):
    """Write one block's picture, sized to its aspect ratio."""
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    png = os.path.join(root, "doc", f"{cell}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"missing {gds}: run make layout first")
    print(f"reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = max(200, min(1600, round(WIDTH * box.height() / box.width())))
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


cells = sys.argv[1:] or sorted(os.path.basename(p)[:-4] for p in glob.glob(os.path.join(root, "build", "layout", "*.gds")))
if not cells:
    sys.exit("no layout in build/layout: run make layout first")
for cell in cells:
    draw(cell)
