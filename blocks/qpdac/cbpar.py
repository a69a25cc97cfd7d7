"""cb_parasitic_err of qpdac: max over the CI codes of |INL_pex - INL_sch| (LSB, tt), from the INFO lines of the
schematic and pex tb_codes logs (the same stimulus and codes, so the difference is the layout parasitics: mainly the
C_a : C_b sharing-ratio error of the 6-bit part).  Writes a figures.tsv in the run_bench format.
  build/venv/bin/python blocks/qpdac/cbpar.py SCH_LOG PEX_LOG OUT_TSV"""
import sys
from pathlib import Path

import infolog


def inl(log):
    return {c: i for c, _, i, _, _ in infolog.codes(log)}


sch, pex = inl(sys.argv[1]), inl(sys.argv[2])
out = Path(sys.argv[3])
out.parent.mkdir(parents=True, exist_ok=True)
rows = ["block\tbench\tcorner\tview\tparameter\tvalue"]
codes = sorted(set(sch) & set(pex))
if codes and len(codes) == len(sch) == len(pex):
    for c in codes:
        print(f"code {c:3d}  inl_sch {sch[c]:+.3f}  inl_pex {pex[c]:+.3f}  diff {pex[c]-sch[c]:+.3f}")
    v = max(abs(pex[c] - sch[c]) for c in codes)
    rows.append(f"qpdac\ttb_cbpar\ttt\tpex\tcb_parasitic_err\t{v:.6g}")
    print(f"cb_parasitic_err {v:.4f} LSB over {len(codes)} codes")
else:
    print("cbpar: the two logs do not hold the same codes (a run died?): no figure written")
out.write_text("\n".join(rows) + "\n")
