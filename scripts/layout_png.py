"""Small PNG view of a drawn block: python3 scripts/layout_png.py BLOCK.gds BLOCK.png"""
import os
import sys

import klayout.lay as lay

WIDTH = 800

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
box = view.active_cellview().cell.dbbox()
height = max(200, min(1600, int(WIDTH * box.height() / box.width())))
view.resize(WIDTH, height)
view.zoom_fit()
view.save_image(png, WIDTH, height)
