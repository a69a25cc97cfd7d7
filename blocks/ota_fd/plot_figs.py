"""Plot the ota_fd figures per corner, schematic vs pex, against the spec limits.

  build/venv/bin/python blocks/ota_fd/plot_figs.py [--figures build/figures] [--spec spec/spec.tsv] [--out build/ota_fd/plots]
"""
import argparse, csv, pathlib
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ap = argparse.ArgumentParser()
ap.add_argument("--figures", default="build/figures")
ap.add_argument("--spec", default="spec/spec.tsv")
ap.add_argument("--out", default="build/ota_fd/plots")
a = ap.parse_args()
rows = []
for p in pathlib.Path(a.figures).rglob("*.tsv"):
    with open(p) as f:
        for r in csv.DictReader(f, delimiter="\t"):
            if r.get("block") == "ota_fd":
                rows.append(r)
spec = {}
with open(a.spec) as f:
    for line in f:
        c = line.rstrip("\n").split("\t")
        if len(c) > 4 and c[0] == "ota_fd":
            spec[c[1]] = (c[3], c[4], c[2])
out = pathlib.Path(a.out); out.mkdir(parents=True, exist_ok=True)
params = sorted({r["parameter"] for r in rows})
corners = ["tt", "ss_hot", "ff_cold", "sf", "fs", "mc_tt"]
fig, axs = plt.subplots((len(params) + 2) // 3, 3, figsize=(13, 3.0 * ((len(params) + 2) // 3)))
for ax, p in zip(axs.flat, params):
    for k, view in enumerate(["schematic", "pex"]):
        pts = [(corners.index(r["corner"]), float(r["value"])) for r in rows
               if r["parameter"] == p and r["view"] == view and r["corner"] in corners]
        if pts:
            xs, ys = zip(*sorted(pts))
            ax.plot([x + 0.15 * k for x in xs], ys, "o", label=view)
    lo, hi, unit = spec.get(p, ("-", "-", ""))
    for lim in (lo, hi):
        if lim not in ("-", ""):
            ax.axhline(float(lim), color="r", ls="--", lw=1)
    ax.set_xticks(range(len(corners))); ax.set_xticklabels(corners, fontsize=7)
    ax.set_title(f"{p} [{unit}]", fontsize=9); ax.grid(alpha=0.3)
axs.flat[0].legend(fontsize=7)
for ax in list(axs.flat)[len(params):]:
    ax.axis("off")
fig.tight_layout()
fig.savefig(out / "ota_fd_figures.png", dpi=90)
print("wrote", out / "ota_fd_figures.png")
