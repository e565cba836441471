# Draws a small PNG of a GDS with the kit's layer colours (KLayout, batch).
# usage: python layout_png.py LAYOUT.gds KIT.lyp OUT.png
import sys
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 720
height = int(width * box.height() / box.width()) + 20
view.save_image(png, width, height)
