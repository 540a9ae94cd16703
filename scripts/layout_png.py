"""Render a drawn cell to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width, height = 640, max(160, int(640 * box.height() / box.width()))
if height > 800:
    width, height = int(800 * box.width() / box.height()), 800
view.save_image(png, width, height)
