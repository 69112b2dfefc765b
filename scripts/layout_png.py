"""Layout picture of tia_core"""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "tia_core.gds")
png = os.path.join(root, "doc", "tia_core_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# check the input
if not os.path.exists(gds):
    sys.exit(f"missing {gds}: run make layout first")

# load the layout with the kit's colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# write a small picture
# Implant, marker and text layers hide the devices, so only wells, diffusion, poly and metals are shown.
shown = {(64, 20), (64, 18), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 1600, 460)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
