# KLayout batch (tests/run.tcl, gds_same_planted): a copy of a layout with one shape of its top cell moved by one
# 5 nm grid step in x, written by KLayout (the test compares it with the original by gds_same.py only).
#   klayout -b -rd src=GDS -rd dst=GDS_COPY -r tests/cases/layout_repeat/move_shape.py
# The shape moved: the first, in the order of (layer, datatype) and of the top cell's shapes, whose move changes its
# layer flat over the hierarchy (a shape under other shapes of its layer would not).
import sys

import pya

ly = pya.Layout()
ly.read(src)  # noqa: F821 (given with -rd)
top = ly.top_cell()
step = pya.Trans(int(round(0.005 / ly.dbu)), 0)
for li in sorted(ly.layer_indexes(), key=lambda i: (ly.get_info(i).layer, ly.get_info(i).datatype)):
    # merged: a flat copy (a Region on a recursive shape iterator reads the layout as it is when used)
    before = pya.Region(top.begin_shapes_rec(li)).merged()
    for s in list(top.shapes(li).each()):
        if not (s.is_box() or s.is_polygon() or s.is_path()):
            continue
        s.transform(step)
        if not (pya.Region(top.begin_shapes_rec(li)) ^ before).is_empty():
            print("move_shape: layer %s: %s moved by %g um in x" % (ly.get_info(li), s, step.disp.x * ly.dbu))
            ly.write(dst)  # noqa: F821
            sys.exit(0)
        s.transform(step.inverted())
print("move_shape: no shape of %s whose move shows" % src)  # noqa: F821
sys.exit(1)
