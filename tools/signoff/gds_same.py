# KLayout batch: are two layouts the same shapes? XOR of every layer (the union of both files' layer/datatype
# pairs), flat from every top cell, and the texts (string and position) of every layer compared as sets.
#   klayout -b -rd a=GDS_A -rd b=GDS_B -r tools/signoff/gds_same.py
# Prints one line per differing layer and then `gds_same: N shape(s) differ (A vs B, L layers)`: N = the polygons
# of the merged XOR plus the texts found in one file only (B in A's database unit). Exit 0 when N = 0, 1 when N > 0,
# 2 when a file is missing, cannot be read or holds no cell (then the line says `gds_same: cannot compare`).
import os
import sys

import pya


def load(path):
    if not os.path.isfile(path):
        raise RuntimeError("no file %s" % path)
    ly = pya.Layout()
    ly.read(path)
    if not ly.top_cells():
        raise RuntimeError("no cell in %s" % path)
    return ly


def layer_index(ly, info):
    for li in ly.layer_indexes():
        if ly.get_info(li).layer == info.layer and ly.get_info(li).datatype == info.datatype:
            return li
    return None


def flat(ly, li, scale):
    """Region and text set of layer li, flat over every top cell, scaled by `scale` into the compared unit."""
    region = pya.Region()
    texts = set()
    if li is None:
        return region, texts
    t = pya.ICplxTrans(scale)
    for top in ly.top_cells():
        region += pya.Region(top.begin_shapes_rec(li)).transformed(t)
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                tt = s.text.transformed(t * it.trans())
                texts.add((tt.string, tt.x, tt.y))
            it.next()
    return region, texts


def main():
    try:
        pa, pb = a, b  # noqa: F821 (given with -rd)
    except NameError:
        print("gds_same: cannot compare: give -rd a=GDS_A -rd b=GDS_B")
        return 2
    try:
        la = load(pa)
        lb = load(pb)
    except Exception as e:  # KLayout's reader raises RuntimeError on a cut or garbled stream
        print("gds_same: cannot compare: %s" % str(e).splitlines()[0])
        return 2
    scale = lb.dbu / la.dbu
    infos = {}
    for ly in (la, lb):
        for li in ly.layer_indexes():
            i = ly.get_info(li)
            infos[(i.layer, i.datatype)] = pya.LayerInfo(i.layer, i.datatype)
    total = 0
    for key in sorted(infos):
        ra, ta = flat(la, layer_index(la, infos[key]), 1.0)
        rb, tb = flat(lb, layer_index(lb, infos[key]), scale)
        n = (ra ^ rb).merged().count() + len(ta ^ tb)
        if n:
            print("gds_same: layer %d/%d: %d shape(s) differ" % (key[0], key[1], n))
        total += n
    print("gds_same: %d shape(s) differ (%s vs %s, %d layers)" % (total, pa, pb, len(infos)))
    return 1 if total else 0


sys.exit(main())
