# LA chain layout picture
#
# Run as: klayout -zz -r layout/plot_la.py -rd gds=build/layout/la.gds -rd png=doc/la_layout.png
# (optional -rd window=x1,y1,x2,y2 in um to zoom)

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds_path = globals().get("gds", "build/layout/la.gds")
png_path = globals().get("png", "doc/la_layout.png")
window = globals().get("window", "")

# Open the layout with the kit's layer colours
if not os.path.exists(gds_path):
    sys.exit(f"no layout at {gds_path}")
print(f"plotting {gds_path}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds_path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

# Fit the whole chain, or the window asked for
if window:
    x1, y1, x2, y2 = (float(v) for v in window.split(","))
    box = db.DBox(x1, y1, x2, y2)
else:
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
width = 1200 if window else 900
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png_path, width, height, 0, 0, 0, box, False)
print(f"wrote {png_path} ({width} x {height})")
