# Layout pictures
# Run as: klayout -zz -r scripts/render.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL.png

import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    print(f"render: no GDS at {gds!r}", file=sys.stderr)
    sys.exit(1)

tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                    "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
if os.path.isfile(tech):
    view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()

# Keep the picture small enough to commit
box = view.active_cellview().layout().top_cell().dbbox()
scale = 700 / max(box.width(), box.height())
width = max(200, int(box.width() * scale))
height = max(200, int(box.height() * scale))
view.save_image(png, width, height)
print(f"render: wrote {png} ({width} x {height})")
