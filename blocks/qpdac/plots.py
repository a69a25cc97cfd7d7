"""qpdac plots from the bench logs (INFO code lines): transferred charge and INL vs code per corner and view.
   build/venv/bin/python blocks/qpdac/plots.py      (from the repository root) -> blocks/qpdac/plots/*.png"""
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = Path("build/figures/qpdac")
out = Path("blocks/qpdac/plots")
out.mkdir(parents=True, exist_ok=True)


def read(log):
    codes, q, inl = [], [], []
    for ln in Path(log).read_text().splitlines():
        m = re.match(r"INFO code (\S+) q_lsb (\S+) inl (\S+)", ln)
        if m:
            codes.append(float(m.group(1))); q.append(float(m.group(2))); inl.append(float(m.group(3)))
    return codes, q, inl


for bench in ("tb_codes", "tb_codes_full"):
    runs = sorted(root.glob(f"*/{bench}/*/log"))
    if not runs:
        continue
    fig, ax = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for log in runs:
        view, corner = log.parts[-4], log.parts[-2]
        c, q, inl = read(log)
        if not c:
            continue
        ax[0].plot(c, [a - b for a, b in zip(q, c)], "o-", ms=3, label=f"{view} {corner}")
        ax[1].plot(c, inl, "o-", ms=3, label=f"{view} {corner}")
    ax[0].set_ylabel("Q/LSB - code (LSB)")
    ax[0].set_title(f"qpdac {bench}: transferred charge error (LSB = 4 C_u V_e / 256)")
    ax[1].set_ylabel("INL endpoint (LSB)")
    ax[1].set_xlabel("code = 64 bank2 + dac6")
    for a in ax:
        a.grid(True); a.legend(fontsize=7)
    ax[1].axhline(0.5, color="r", lw=0.8); ax[1].axhline(-0.5, color="r", lw=0.8)
    fig.tight_layout()
    fig.savefig(out / f"{bench}.png", dpi=90)
    print("plots:", out / f"{bench}.png")
