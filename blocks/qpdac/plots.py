"""qpdac plots from the bench logs (INFO code lines): transfer error and endpoint INL / DNL vs code, per corner and view.
   build/venv/bin/python blocks/qpdac/plots.py      (from the repository root) -> blocks/qpdac/plots/*.png
Reads the CI subset logs (build/figures/qpdac/runs/*/qpdac/<view>/tb_codes{,_ext}/<corner>/log) and the full sweep logs
(build/full/figures/qpdac/<view>/tb_codes_full/<corner>/log), whichever exist."""
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import infolog

out = Path("blocks/qpdac/plots")
out.mkdir(parents=True, exist_ok=True)


def read(log):
    rows = infolog.codes(log)
    return [r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows]


sets = {
    "tb_codes": sorted(Path("build/figures/qpdac/runs").glob("*/qpdac/*/tb_codes*/*/log")),
    "tb_codes_dac": sorted(Path("build/full/figures/qpdac").glob("*/tb_codes_dac/*/log")),
    "tb_codes_full": sorted(Path("build/full/figures/qpdac").glob("*/tb_codes_full/*/log")),
}
for bench, runs in sets.items():
    runs = [r for r in runs if read(r)[0]]
    if not runs:
        continue
    fig, ax = plt.subplots(3, 1, figsize=(8, 9), sharex=True)
    for log in runs:
        view, corner = log.parts[-4], log.parts[-2]
        c, q, inl = read(log)
        step = (q[-1] - q[0]) / (c[-1] - c[0])
        ax[0].plot(c, [a - b for a, b in zip(q, c)], "o-", ms=2, label=f"{view} {corner}")
        ax[1].plot(c, inl, "o-", ms=2, label=f"{view} {corner}")
        dc = [c[k] for k in range(1, len(c)) if c[k] == c[k - 1] + 1]
        dn = [(q[k] - q[k - 1]) / step - 1 for k in range(1, len(c)) if c[k] == c[k - 1] + 1]
        ax[2].plot(dc, dn, "o", ms=3, label=f"{view} {corner}")
    ax[0].set_ylabel("Q/LSB - code")
    ax[0].set_title(f"qpdac {bench}: differential charge (LSB = 2 x 4 C_u V_e / 256)")
    ax[1].set_ylabel("INL endpoint (LSB)")
    ax[2].set_ylabel("DNL (LSB), step into code")
    ax[2].set_xlabel("code = 64 bank2 + dac6")
    for a in ax:
        a.grid(True); a.legend(fontsize=6)
    for a in ax[1:]:
        a.axhline(0.5, color="r", lw=0.8); a.axhline(-0.5, color="r", lw=0.8)
    fig.tight_layout()
    fig.savefig(out / f"{bench}.png", dpi=80)
    print("plots:", out / f"{bench}.png")
