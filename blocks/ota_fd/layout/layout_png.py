# KLayout batch (figure only): small PNG of the ota_fd layout. make png ->  klayout -zz -rd gds=.. -rd png=.. -r layout_png.py
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.zoom_fit()
lv.save_image(png, 900, 560)
