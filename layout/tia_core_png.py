# Renders build/layout/tia_core.gds to doc/tia_core.png with the kit's layer colours

import os
import sys

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
gds = os.path.join(root, "build", "layout", "tia_core.gds")
png = os.path.join(root, "doc", "tia_core.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = 1500
width = int(height * box.width() / box.height()) + 1
view.save_image_with_options(png, width, height, 1, 2, 0, box, False)
print(f"wrote {png} ({os.path.getsize(png)} bytes)", file=sys.stderr)
