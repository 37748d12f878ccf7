"""Draws a PNG of a GDS with the PDK's layer colours.

Usage: plot.py GDS LYP PNG [WIDTH]
"""
import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}, {width} x {height}")
