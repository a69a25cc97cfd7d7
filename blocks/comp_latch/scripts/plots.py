#!/usr/bin/env python3
"""Small PNGs for the README: offset histogram (tb_offset RUN lines, mc_tt) and S-curve (tb_scurve SCURVE lines).
   plots.py FIGDIR OUTDIR      FIGDIR = build/figures/comp_latch ; also prints the datasheet table (markdown)."""
import sys, os, re, glob, csv
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

fig_dir, out = sys.argv[1], sys.argv[2]
os.makedirs(out, exist_ok=True)

def lines(path, tag):
    rows = []
    for p in glob.glob(path):
        for l in open(p, errors="replace"):
            if l.startswith(tag + " "):
                rows.append(l.split()[1:])
    return rows

runs = lines(os.path.join(fig_dir, "schematic", "tb_offset", "mc_tt", "log"), "RUN")
if runs:
    v = np.array([float(r[1]) for r in runs])
    plt.figure(figsize=(3.2, 2.4), dpi=100)
    plt.hist(v, bins=max(5, len(v) // 4), color="tab:blue")
    plt.xlabel("offset (mV)"); plt.ylabel("runs")
    plt.title(f"mc_tt, {len(v)} runs: mean {v.mean():.2f}, sigma {v.std(ddof=1):.2f} mV", fontsize=7)
    plt.tight_layout(); plt.savefig(os.path.join(out, "offset_hist.png")); plt.close()

plt.figure(figsize=(3.2, 2.4), dpi=100)
for c in ("tt", "ss_hot", "ff_cold"):
    sc = [r for r in lines(os.path.join(fig_dir, "schematic", "tb_scurve", c, "log"), "SCURVE") if len(r) == 2]
    if sc:
        x = [float(a) for a, b in sc]; y = [float(b) for a, b in sc]
        plt.plot(x, y, "o-", ms=3, label=c)
plt.xlabel("input (mV)"); plt.ylabel("P(decision = 1)"); plt.legend(fontsize=7)
plt.title("S-curve with trnoise sized from .noise", fontsize=7)
plt.tight_layout(); plt.savefig(os.path.join(out, "scurve.png")); plt.close()

# datasheet table
spec = {}
for r in csv.reader((l for l in open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "spec", "spec.tsv")) if not l.startswith("#")), delimiter="\t"):
    if len(r) > 7 and r[0] == "comp_latch":
        spec[r[1]] = r
vals = {}
for v in ("schematic", "pex"):
    for p in sorted(glob.glob(os.path.join(fig_dir, v, "*", "*", "figures.tsv"))):
        for r in csv.DictReader(open(p), delimiter="\t"):
            vals[(r["parameter"], r["corner"], v)] = r["value"]
print("| parameter | unit | min | max | corner | schematic | pex |")
print("|---|---|---|---|---|---|---|")
for p, r in spec.items():
    for c in r[6].split(","):
        s = vals.get((p, c, "schematic"), "missing"); x = vals.get((p, c, "pex"), "missing" if "pex" in r[7] else "-")
        if "schematic" not in r[7]: s = "-"
        f = lambda t: t if t in ("missing", "-") else f"{float(t):.3g}"
        print(f"| {p} | {r[2]} | {r[3]} | {r[4]} | {c} | {f(s)} | {f(x)} |")
