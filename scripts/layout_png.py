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
width = 640
view.save_image(png, width, max(160, int(width * box.height() / box.width())))
