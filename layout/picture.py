"""Picture of the drawn core"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Load the layout with the kit's colours
print(f"picture: reading {gds}", flush=True)
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write the picture at the requested width
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"picture: wrote {png}, {width} x {height}, {os.path.getsize(png) // 1024} kB", flush=True)
