# KLayout batch (figure only): small PNG of a block's layout for its README (blocks' `make png`):
#   klayout -zz -rd gds=GDS -rd png=PNG [-rd w=900 -rd h=560] -r tools/layout_png.py
import pya
w = int(globals().get("w", 900))
h = int(globals().get("h", 560))
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
lv.save_image(png, w, h)
