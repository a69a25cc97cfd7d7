"""qpdac full sweep: merges the charges of the chunk decks (tb/gen_tb.tcl -chunks) into one 256-code transfer per
view and corner, and computes its figures over all 256 codes (INL endpoint, DNL every step, gain, offset; cb_parasitic_err comes from
cbpar.py on the two merged tt logs, `make full_check`).
  build/venv/bin/python blocks/qpdac/full.py [FIGDIR]      (from the repository root; FIGDIR = build/full/figures)
Reads  FIGDIR/qpdac/<view>/tb_full_<k>/<corner>/log   (INFO code ... lines and INFO qref_fC)
Writes FIGDIR/qpdac/<view>/tb_codes_full/<corner>/log (the merged INFO lines: plots.py reads them) and
       FIGDIR/qpdac/<view>/tb_codes_full/figures.tsv  (run_bench format; check_spec.py reads it).
A corner whose decks do not cover all 256 codes, or whose decks disagree on a code they share (0, 255 and each
deck's first code) by more than TOL = 0.05 LSB, gets no figures: the checker then fails its rows as missing."""
import sys
from collections import defaultdict
from pathlib import Path

import infolog

figdir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/full/figures") / "qpdac"
# the same code measured in two decks (another position in the run, another time-step history) reads within 0.015
# LSB at reltol 1e-2 (measured, schematic and pex tt); a larger difference means the decks do not simulate one cell
TOL = 0.05

runs = defaultdict(list)  # (view, corner) -> logs
for log in sorted(figdir.glob("*/tb_full_*/*/log")):
    runs[(log.parts[-4], log.parts[-2])].append(log)

rows = defaultdict(list)  # view -> figure rows
bad = 0
for (view, corner), logs in sorted(runs.items()):
    q, qp, qn, qref, clash, spread = {}, {}, {}, [], [], 0.0
    for log in logs:
        qref += infolog.qref(log)
        for c, v, _, vp, vn in infolog.codes(log):
            if c in q:  # a code held by two decks (0, 255, each deck's first code): the bench's repeatability
                spread = max(spread, abs(q[c] - v))
                if abs(q[c] - v) > TOL:
                    clash.append((c, q[c], v))
                continue
            q[c], qp[c], qn[c] = v, vp, vn
    missing = [c for c in range(256) if c not in q]
    if clash or not qref or 0 not in q or 255 not in q:
        print(f"full: {view} {corner}: {len(logs)} decks, clashes {clash[:3]}, endpoints or qref missing: no figures")
        bad += 1
        continue
    # endpoint line through 0 and 255; DNL on the adjacent pairs present (all 255 steps when no code is missing)
    step = (q[255] - q[0]) / 255
    inl = {c: (q[c] - q[0] - c * step) / step for c in sorted(q)}
    dnl = {c: (q[c] - q[c - 1]) / step - 1 for c in inl if c - 1 in q}
    ci = max(inl, key=lambda c: abs(inl[c]))
    cd = max(dnl, key=lambda c: abs(dnl[c]), default=None)  # None: no adjacent pair (a partial set only)
    if missing:
        print(f"full: {view} {corner}: {len(missing)} codes missing: no figures; partial, {len(q)} codes: "
              f"INL {abs(inl[ci]):.4f}, DNL {abs(dnl[cd]) if cd else 0:.4f} LSB (not a figure)")
        bad += 1
        continue
    # q is in LSB = 2 qref / 256 (qref = 4 C_u ve): the ideal full-scale step is 255 LSB
    fig = {"inl_lsb": abs(inl[ci]), "dnl_lsb": abs(dnl[cd]),
           "gain_err_pct": 100 * ((q[255] - q[0]) / 255 - 1), "offset_lsb": q[0]}
    print(f"full: {view:9s} {corner:8s} INL {fig['inl_lsb']:.4f} at {ci}, DNL {fig['dnl_lsb']:.4f} at {cd-1}->{cd}, "
          f"gain {fig['gain_err_pct']:+.4f} %, offset {fig['offset_lsb']:+.4f} LSB; repeat spread {spread:.4f} LSB")
    out = figdir / view / "tb_codes_full" / corner
    out.mkdir(parents=True, exist_ok=True)
    (out / "log").write_text("".join(
        f"INFO code {c} q_lsb {q[c]:.6f} inl {inl[c]:.6f} qp_lsb {qp[c]:.6f} qn_lsb {qn[c]:.6f}\n" for c in range(256))
        + f"INFO qref_fC {qref[0]:.6g}\n" + "".join(f"FIG {k} {v:.6g}\n" for k, v in fig.items()))
    rows[view] += [f"qpdac\ttb_codes_full\t{corner}\t{view}\t{k}\t{v:.6g}" for k, v in fig.items()]

for view, r in rows.items():
    (figdir / view / "tb_codes_full" / "figures.tsv").write_text(
        "block\tbench\tcorner\tview\tparameter\tvalue\n" + "\n".join(r) + "\n")
sys.exit(1 if bad or not rows else 0)
