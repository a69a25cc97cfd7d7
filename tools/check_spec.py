"""The project checker: holds every measured figure against the specification table.

  python tools/check_spec.py [--spec spec/spec.tsv] [--figures build/figures] [--out build/report/spec.tsv]
                             [--block B ...]

Reads the table (tab-separated, '#' comments; columns block parameter unit min max brief corners views reason)
and every figure file under --figures (columns block bench corner view parameter value, written by
tools/run_bench.tcl or the model scripts). Writes --out with columns
    block parameter corner view measured unit limit brief verdict
and prints it. Verdicts: PASS; FAIL (outside the limit, missing, NaN, not a number, or produced twice with
different values); pending (nothing at all was measured for that block and view: a block not built yet).
Exit status: 0 if no FAIL, 1 if any FAIL, 2 if the table itself is malformed.
"""
import argparse
import math
import sys
from pathlib import Path

COLS = ["block", "parameter", "unit", "min", "max", "brief", "corners", "views", "reason"]
FIG_COLS = ["block", "bench", "corner", "view", "parameter", "value"]


class TableError(Exception):
    pass


def read_spec(path):
    rows, header = [], None
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if header is None:
            if f != COLS:
                raise TableError(f"{path}:{n}: header must be {' '.join(COLS)}")
            header = f
            continue
        if len(f) != len(COLS):
            raise TableError(f"{path}:{n}: {len(f)} columns, need {len(COLS)}: {line[:60]!r}")
        r = dict(zip(COLS, f))
        for k in ("min", "max"):
            if r[k] != "-":
                try:
                    r[k] = float(r[k])
                except ValueError:
                    raise TableError(f"{path}:{n}: {r['block']}/{r['parameter']}: {k} {r[k]!r} is not a number")
            else:
                r[k] = None
        if r["min"] is None and r["max"] is None:
            raise TableError(f"{path}:{n}: {r['block']}/{r['parameter']}: no limit (min and max both '-')")
        if r["min"] is not None and r["max"] is not None and r["min"] > r["max"]:
            raise TableError(f"{path}:{n}: {r['block']}/{r['parameter']}: min > max")
        if not r["corners"] or not r["views"] or not r["reason"].strip() or r["reason"] == "-":
            raise TableError(f"{path}:{n}: {r['block']}/{r['parameter']}: corners, views and reason are required")
        r["corners"] = r["corners"].split(",")
        r["views"] = r["views"].split(",")
        rows.append(r)
    if header is None:
        raise TableError(f"{path}: no header")
    return rows


def read_figures(root):
    """{(block, view): {(parameter, corner): [values as text]}}"""
    figs = {}
    for p in sorted(Path(root).rglob("*.tsv")):
        lines = p.read_text().splitlines()
        if not lines or lines[0].split("\t") != FIG_COLS:
            continue
        for line in lines[1:]:
            f = line.split("\t")
            if len(f) != 6:
                continue
            d = figs.setdefault((f[0], f[3]), {})
            d.setdefault((f[4], f[2]), []).append(f[5])
    return figs


def limit_text(r):
    lo, hi = r["min"], r["max"]
    g = lambda v: f"{v:g}"
    if lo is not None and hi is not None:
        return g(lo) if lo == hi else f"{g(lo)}..{g(hi)}"
    return f">= {g(lo)}" if lo is not None else f"<= {g(hi)}"


def judge(r, values):
    if values is None:
        return "", "FAIL (missing)"
    try:
        v = [float(x) for x in values]
    except ValueError:
        return values[0], "FAIL (not a number)"
    if len(set(v)) > 1:
        return values[0], "FAIL (measured twice, differing)"
    x = v[0]
    if math.isnan(x) or math.isinf(x):
        return values[0], "FAIL (NaN)"
    lo, hi = r["min"], r["max"]
    tol = 1e-12 * max(1.0, abs(x))
    ok = (lo is None or x >= lo - tol) and (hi is None or x <= hi + tol)
    return f"{x:.6g}", "PASS" if ok else "FAIL"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default="spec/spec.tsv")
    ap.add_argument("--figures", default="build/figures")
    ap.add_argument("--out", default="build/report/spec.tsv")
    ap.add_argument("--block", action="append", help="check only these blocks")
    args = ap.parse_args()
    try:
        spec = read_spec(args.spec)
    except (TableError, OSError) as e:
        print(f"check_spec: malformed table: {e}", file=sys.stderr)
        return 2
    figs = read_figures(args.figures)
    out = []
    for r in spec:
        if args.block and r["block"] not in args.block:
            continue
        for view in r["views"]:
            measured_block = figs.get((r["block"], view))
            for c in r["corners"]:
                if measured_block is None:
                    m, verdict = "", "pending"
                else:
                    m, verdict = judge(r, measured_block.get((r["parameter"], c)))
                out.append([r["block"], r["parameter"], c, view, m, r["unit"], limit_text(r), r["brief"], verdict])
    hdr = ["block", "parameter", "corner", "view", "measured", "unit", "limit", "brief", "verdict"]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(args.out).with_suffix(".tmp")
    tmp.write_text("\n".join("\t".join(x) for x in [hdr] + out) + "\n")
    tmp.replace(args.out)
    widths = [max(len(str(x[i])) for x in [hdr] + out) for i in range(len(hdr))]
    widths[7] = min(widths[7], 16)
    for x in [hdr] + out:
        print("  ".join(str(v)[:widths[i]].ljust(widths[i]) for i, v in enumerate(x)).rstrip())
    n_pass = sum(x[8] == "PASS" for x in out)
    n_fail = sum(x[8].startswith("FAIL") for x in out)
    n_pend = sum(x[8] == "pending" for x in out)
    pend_blocks = sorted({(x[0], x[3]) for x in out if x[8] == "pending"})
    print(f"\ncheck_spec: {n_pass} PASS, {n_fail} FAIL, {n_pend} pending "
          f"({', '.join(b + '/' + v for b, v in pend_blocks) or 'none'}) -> {args.out}")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
