# Picture of the drawn core for the docs: doc/core_layout.png from build/gds/core.gds.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py

import os

import pya

GDS = "build/gds/core.gds"
PNG = "doc/core_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
view.save_image(PNG, 2000, round(2000 * extent.height() / extent.width()))
print(f"wrote {PNG}")
