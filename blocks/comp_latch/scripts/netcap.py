#!/usr/bin/env python3
"""Per-net capacitance of an extracted Magic netlist (C mode): the sum of the C elements touching each net
(wiring + coupling, counted once per net end) and the junction area/perimeter the devices put on it.
  netcap.py comp_latch_pex_c.spice [nets...]
  netcap.py -p comp_latch_pex_c.spice net     (the C elements of one net, by the other net)"""
import re, sys
from collections import defaultdict

def val(s):
    m = re.match(r'([-+0-9.eE]+)([a-zA-Z]*)', s)
    x = float(m.group(1)); u = m.group(2).lower()
    return x * {'': 1, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}.get(u[:1], 1)

pair = '-p' in sys.argv
if pair: sys.argv.remove('-p')
pc = defaultdict(float)
cw = defaultdict(float); cwg = defaultdict(float); jn = defaultdict(lambda: [0.0, 0.0])
text = open(sys.argv[1]).read().replace('\n+', ' ')
for ln in text.splitlines():
    t = ln.split()
    if not t: continue
    if t[0][0] in 'Cc' and len(t) >= 4:
        a, b, c = t[1], t[2], val(t[3])
        cw[a] += c; cw[b] += c
        pc[(a, b)] += c; pc[(b, a)] += c
        if b in ('vss', '0', 'GND'): cwg[a] += c
        if a in ('vss', '0', 'GND'): cwg[b] += c
    elif t[0][0] in 'Xx' and 'sg13_hv' in ln:
        d, g, s = t[1], t[2], t[3]
        p = dict(kv.split('=') for kv in t if '=' in kv)
        for n, a, pp in ((d, 'ad', 'pd'), (s, 'as', 'ps')):
            if a in p:
                jn[n][0] += val(p[a]) * 1e12; jn[n][1] += val(p[pp]) * 1e6
if pair:
    n = sys.argv[2]
    for (a, b), c in sorted(pc.items(), key=lambda kv: -kv[1]):
        if a == n: print(f'{n}\t{b}\t{c*1e15:.3f}')
    sys.exit(0)
nets = sys.argv[2:] or sorted(cw, key=lambda n: -cw[n])
print('net\tC_wire_total_fF\tC_to_vss_fF\tjunction_area_um2\tjunction_perim_um')
for n in nets:
    print(f'{n}\t{cw[n]*1e15:.2f}\t{cwg[n]*1e15:.2f}\t{jn[n][0]:.2f}\t{jn[n][1]:.2f}')
