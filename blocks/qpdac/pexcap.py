"""Total extracted capacitance on the nodes of C_a and C_b (PEX, Magic C netlist): sums every C element touching
the node (to ground and coupling), in fF.  build/venv/bin/python blocks/qpdac/pexcap.py build/qpdac/pex/qpdac_pex_c.spice
The node names are those of the extracted netlist: C_a top plate = the plate of instance CA that is not vcm, etc."""
import re
import sys
from collections import defaultdict

f = sys.argv[1]
lines = open(f).read().splitlines()
tot = defaultdict(float)
units = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
for ln in lines:
    if not ln.startswith("C"):
        continue
    p = ln.split()
    v = p[3]
    m = re.match(r"([0-9.eE+-]+)([afpn]?)", v)
    val = float(m.group(1)) * units.get(m.group(2), 1)
    for n in p[1:3]:
        tot[n] += val
caps = {}
for ln in lines:
    if "cap_cmim" in ln and ln.startswith("X"):
        p = ln.split()
        caps[p[0]] = p[1:3]
for n, v in sorted(caps.items()):
    print(n, v, " ".join(f"{x}: {tot.get(x, 0)*1e15:.2f} fF" for x in v))
