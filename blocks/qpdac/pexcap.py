"""Hand estimate of the C_b parasitic error of qpdac from the extracted (Magic C) netlist.
  build/venv/bin/python blocks/qpdac/pexcap.py build/qpdac/pex/qpdac_pex_c.spice
1. Sums every C element touching the top-plate nodes of C_a and C_b of each half (to ground, to static nodes and
   coupling), in fF: C_pa, C_pb. The node names are those of the extracted netlist (the plate of instance CAp that
   is not vcm, etc.).
2. Sharing ratio r = (C_u + C_pa) / (2 C_u + C_pa + C_pb) (the C_b parasitics the paper (Monteiro, Petraglia and
   Leme) admits in section 5, with Fig. 5: only C_pb - C_pa matters), DAC output
   V = V_e sum_i b_i r (1 - r)^(5 - i), bank exact; differential = mean of the two halves; endpoint INL and
   DNL over all 256 codes, same definitions as the benches. C_u = 97.3 fF (measured, schematic bench qref / 4)."""
import re
import sys
from collections import defaultdict

CU = 97.3
f = sys.argv[1]
lines = open(f).read().splitlines()
tot = defaultdict(float)
units = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
for ln in lines:
    if not ln.startswith("C"):
        continue
    p = ln.split()
    m = re.match(r"([0-9.eE+-]+)([afpn]?)", p[3])
    val = float(m.group(1)) * units.get(m.group(2), 1)
    for n in p[1:3]:
        tot[n] += val * 1e15
caps = {}
for ln in lines:
    if "cap_cmim" in ln and ln.startswith("X"):
        p = ln.split()
        caps[p[1]] = p[1:3]
node = {}
for ln in lines:
    if "cap_cmim" in ln and ln.startswith("X"):
        p = ln.split()
        plus = p[1]
        m = re.match(r"(C[AB])([pn])/C1", plus)
        if m:
            node[m.group(1) + m.group(2)] = plus


def curve(cpa, cpb):
    r = (CU + cpa) / (2 * CU + cpa + cpb)
    q = []
    for code in range(256):
        d = code & 63
        v = sum(((d >> i) & 1) * r * (1 - r) ** (5 - i) for i in range(6))
        q.append(64 * (code >> 6) + 64 * v)
    return q


halves = {}
for h in "pn":
    cpa, cpb = tot[node["CA" + h]], tot[node["CB" + h]]
    halves[h] = (cpa, cpb)
    print(f"half {h}: C_pa {cpa:.2f} fF  C_pb {cpb:.2f} fF  C_pb - C_pa {cpb - cpa:+.2f} fF")
qs = [curve(*halves[h]) for h in "pn"]
q = [(a + b) / 2 for a, b in zip(*qs)]
step = (q[255] - q[0]) / 255
inl = max(abs((q[c] - q[0] - c * step) / step) for c in range(256))
dnl = max(abs((q[c] - q[c - 1]) / step - 1) for c in range(1, 256))
worst = max(range(1, 256), key=lambda c: abs((q[c] - q[c - 1]) / step - 1))
print(f"hand estimate (differential, all 256 codes): INL {inl:.3f} LSB, DNL {dnl:.3f} LSB (worst step into code {worst})")
for h, qq in zip("pn", qs):
    st = (qq[255] - qq[0]) / 255
    print(f"  half {h} alone: INL {max(abs((qq[c] - qq[0] - c * st) / st) for c in range(256)):.3f} LSB")
