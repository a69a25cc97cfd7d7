#!/usr/bin/env python3
"""Layout picture for the README: the GDS drawn by KLayout's LayoutView (the kit's layer properties when found).
   /opt/eda/bin/python layout_png.py build/comp_latch/layout/comp_latch.gds docs/layout.png"""
import os, sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lv = lay.LayoutView()
lv.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, 560, 700)
print("layout_png:", png)
