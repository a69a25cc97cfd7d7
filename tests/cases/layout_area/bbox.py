# KLayout batch, a second bench for a block's area figure: the bounding box of the top cell of a GDS, measured by
# KLayout from the stream (the figure itself is Magic's bounding box of the cell it wrote).
#   klayout -b -rd gds=FILE -r tests/cases/layout_area/bbox.py   -> "bbox: W H AREA" (um, um, um2); exit 2 on no cell
import sys

import pya

try:
    ly = pya.Layout()
    ly.read(gds)  # noqa: F821 (given with -rd)
    tops = ly.top_cells()
    if len(tops) != 1:
        raise RuntimeError("%d top cells" % len(tops))
    b = tops[0].dbbox()
    print("bbox: %.3f %.3f %.1f" % (b.width(), b.height(), b.width() * b.height()))
except Exception as e:
    print("bbox: cannot measure: %s" % str(e).splitlines()[0])
    sys.exit(2)
