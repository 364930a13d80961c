# Routed lane logic picture
#
# Run as: klayout -zz -r flow/plot_layout.py -rd layout=DEF -rd png=doc/logic_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

def_path = globals().get("layout", "")
png_path = globals().get("png", "doc/logic_layout.png")
platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")

# Read the DEF over the kit's LEF and cell layouts
if not os.path.exists(def_path):
    sys.exit(f"no routed layout at {def_path}")
print(f"plotting {def_path}")
options = db.LoadLayoutOptions()
config = options.lefdef_config
config.map_file = os.path.join(platform, "sg13g2.map")
config.lef_files = [os.path.join(platform, "lef", name)
                    for name in ("sg13g2_tech.lef", "sg13g2_stdcell.lef")]
config.macro_layout_files = [os.path.join(platform, "gds", "sg13g2_stdcell.gds")]
config.read_lef_with_def = False
layout = db.Layout()
layout.read(def_path, options)

# Draw it with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, True)
view.load_layer_props(os.path.join(platform, "sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(5, 5)
width = 600
height = int(width * box.height() / box.width())
view.save_image_with_options(png_path, width, height, 0, 0, 0, box, False)
print(f"wrote {png_path} ({width} x {height})")
