"""Writes a PNG of a GDS with the kit's layer colours: klayout -zz -r layout/plot.py -rd gds=IN -rd png=OUT"""

import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1200, int(1200 * box.height() / box.width()) + 40)
