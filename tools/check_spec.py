"""The project checker: holds every measured figure against the specification table.

  python tools/check_spec.py [--spec spec/spec.tsv] [--unmet spec/unmet.tsv] [--figures build/figures]
                             [--out build/report/spec.tsv] [--block B ...] [--job-corners tt --job-views V,..]
  python tools/check_spec.py --list-unmet [--unmet spec/unmet.tsv] [--figures DIR] [--release-guard]
  python tools/check_spec.py --check-required [--spec spec/spec.tsv]

Reads the table (tab-separated, '#' comments; columns block parameter unit min max required corners views reason),
the list of figures not met yet (spec/unmet.tsv: columns block parameter corner view measured limit why closes)
and every figure file under --figures (columns block bench corner view parameter value, written by
tools/run_bench.tcl or the model scripts). Writes --out with columns
    block parameter corner view measured unit limit required verdict
and prints it. Verdicts:
  PASS
  FAIL (...)       outside the limit, missing, NaN, not a number, or produced twice with different values
  UNMET (listed)   failing or missing, and listed in spec/unmet.tsv: does not fail the run
  FAIL (passes: remove it from spec/unmet.tsv)   listed, but it passes now: the list cannot go stale
  FAIL (listed ...) a list row that names no row of the table, or a corner or view that row does not have, or
                   whose limit differs from the table's; or one listed as 'not built' or 'not run' that has a
                   figure now ('not built': no circuit yet; 'not run': the circuit exists, its bench does not
                   run at that corner or view yet)
  not run          only with --job-corners/--job-views (the main job measures a part of the table): a row with no
                   figure outside that part. Without them every row is judged: no figure is a FAIL unless listed.
--list-unmet prints the list (its count and rows, with the figure measured now where one exists under --figures);
with --release-guard it exits 1 while the list holds a row not shown out of reach: a row is accepted only with its
best figure (measured), its analysis (analysis: '<document title>, section <n>') and three recorded attempts
(attempts: '<what was tried> -> <figure>' separated by ' | ').
--check-required holds every limit to the customer's figure where the column required is a number: a max may not
lie above it, a min not below it (exit 1 naming each weaker row).
Exit status: 0 if no FAIL, 1 if any FAIL, 2 if the table or the list itself is malformed.
"""
import argparse
import math
import re
import sys
from pathlib import Path

COLS = ["block", "parameter", "unit", "min", "max", "required", "corners", "views", "reason"]
FIG_COLS = ["block", "bench", "corner", "view", "parameter", "value"]
UNMET_COLS = ["block", "parameter", "corner", "view", "measured", "limit", "why", "closes", "analysis", "attempts"]
REACH_COLS = ("analysis", "attempts")   # '-' both, or both given: a row shown out of reach (out_of_reach)
OUT_COLS = ["block", "parameter", "corner", "view", "measured", "unit", "limit", "required", "verdict"]
NOT_BUILT = "not built"
NOT_RUN = "not run"
NO_FIGURE = (NOT_BUILT, NOT_RUN)  # listed states of a row that has no figure yet


class TableError(Exception):
    pass


def read_rows(path, cols):
    """(line number, {column: text}) for each row of a tab-separated table with '#' comments and a header."""
    header = None
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split("\t")
        if header is None:
            if f != cols:
                raise TableError(f"{path}:{n}: header must be {' '.join(cols)}")
            header = f
            continue
        if len(f) != len(cols):
            raise TableError(f"{path}:{n}: {len(f)} columns, need {len(cols)}: {line[:60]!r}")
        yield n, dict(zip(cols, f))
    if header is None:
        raise TableError(f"{path}: no header")


def read_spec(path):
    rows = []
    for n, r in read_rows(path, COLS):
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
    return rows


def read_unmet(path):
    """The list of figures not met yet: {(block, parameter, corner, view): row}. An empty list is a file with its
    header only; a missing file is an error (a mistyped path must not read as an empty list)."""
    rows = {}
    for n, r in read_rows(path, UNMET_COLS):
        r["line"] = n
        if any(not r[k].strip() or (r[k] == "-" and k not in REACH_COLS) for k in UNMET_COLS):
            raise TableError(f"{path}:{n}: every column is required (measured: a number, '{NOT_BUILT}' or "
                             f"'{NOT_RUN}'; analysis and attempts: '-' unless the row is shown out of reach)")
        if (r["analysis"] == "-") != (r["attempts"] == "-"):
            raise TableError(f"{path}:{n}: analysis and attempts go together: both '-', or both given for a row "
                             f"shown out of reach")
        if r["measured"] not in NO_FIGURE:
            try:
                float(r["measured"])
            except ValueError:
                raise TableError(f"{path}:{n}: measured {r['measured']!r} is neither a number nor '{NOT_BUILT}' "
                                 f"or '{NOT_RUN}'")
        key = (r["block"], r["parameter"], r["corner"], r["view"])
        if key in rows:
            raise TableError(f"{path}:{n}: {'/'.join(key)} listed twice (line {rows[key]['line']})")
        rows[key] = r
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


def weaker_than_required(spec):
    """Rows whose limit is weaker than the customer's figure it answers (column required, where it is a number):
    a max above it, a min below it; a range must be that figure exactly. Returns (the number of rows with a numeric
    customer's figure, [(row, why)])."""
    bad, numeric = [], 0
    for r in spec:
        try:
            req = float(r["required"])
        except ValueError:
            continue
        numeric += 1
        lo, hi = r["min"], r["max"]
        if lo is not None and hi is not None:
            why = "" if lo == hi == req else f"range {limit_text(r)} against the required {req:g}"
        elif hi is not None:
            why = f"max {hi:g} above the required {req:g}" if hi > req else ""
        else:
            why = f"min {lo:g} below the required {req:g}" if lo < req else ""
        if why:
            bad.append((r, why))
    return numeric, bad


def list_errors(spec, unmet):
    """List rows that name no table row, a corner or view the row does not have, or another limit."""
    bad = []
    for (b, p, c, v), u in unmet.items():
        r = next((r for r in spec if r["block"] == b and r["parameter"] == p), None)
        if r is None:
            why = "no such row in the table"
        elif c not in r["corners"]:
            why = f"corner {c} is not one of the row's ({','.join(r['corners'])})"
        elif v not in r["views"]:
            why = f"view {v} is not one of the row's ({','.join(r['views'])})"
        elif u["limit"] != limit_text(r):
            why = f"limit {u['limit']!r} differs from the table's {limit_text(r)!r}"
        else:
            continue
        bad.append([b, p, c, v, u["measured"], r["unit"] if r else "", u["limit"], r["required"] if r else "",
                    f"FAIL (listed in the unmet list, line {u['line']}: {why})"])
    return bad


def print_table(rows):
    hdr = OUT_COLS
    widths = [max(len(str(x[i])) for x in [hdr] + rows) for i in range(len(hdr))]
    widths[7] = min(widths[7], 16)
    for x in [hdr] + rows:
        print("  ".join(str(v)[:widths[i]].ljust(widths[i]) for i, v in enumerate(x)).rstrip())


ATTEMPTS_MIN = 3


def out_of_reach(u):
    """Why a listed row is NOT accepted as shown out of reach ('' when it is): its best figure measured (a number),
    its analysis cited by document title and section ('<title>, section <n>'), and at least ATTEMPTS_MIN recorded
    attempts in the attempts column ('<what was tried> -> <figure>' separated by ' | ')."""
    if u["analysis"] == "-":
        return "no analysis and no attempts recorded"
    try:
        float(u["measured"])
    except ValueError:
        return f"no best figure (measured: {u['measured']!r})"
    if not re.search(r"\S.*, section \S+", u["analysis"]):
        return f"analysis {u['analysis']!r} does not name a document and its section ('<title>, section <n>')"
    tries = [t.strip() for t in u["attempts"].split(" | ")]
    bad = [t for t in tries if not re.fullmatch(r".*\S.* -> .*\d.*", t)]
    if bad:
        return f"attempt {bad[0]!r} is not '<what was tried> -> <figure>'"
    if len(tries) < ATTEMPTS_MIN:
        return f"{len(tries)} attempt(s) recorded, {ATTEMPTS_MIN} needed"
    return ""


def list_unmet(unmet, figs, path, guard):
    """Print the list: its count, then a row per figure with the value measured now (where there is one). With
    guard: exit 1 unless every listed row is shown out of reach (out_of_reach); those are printed with their
    analysis and attempts."""
    print(f"unmet: {len(unmet)} figure(s) not met yet ({path})")
    rows = sorted(unmet.items(), key=lambda kv: kv[1]["line"])
    for i, ((b, p, c, v), u) in enumerate(rows):
        now = (figs.get((b, v)) or {}).get((p, c))
        now = f"now {now[0]}" if now else "no figure this run"
        print(f"  {b}/{p} {c} {v}: listed {u['measured']}, {now}, limit {u['limit']}")
        # the reason once under the rows that share it
        if i + 1 == len(rows) or (rows[i + 1][1]["why"], rows[i + 1][1]["closes"]) != (u["why"], u["closes"]):
            print(f"    why: {u['why']}\n    closes: {u['closes']}")
    if not guard:
        return 0
    refused = 0
    for (b, p, c, v), u in rows:
        why = out_of_reach(u)
        if why:
            refused += 1
            print(f"unmet: refused: {b}/{p} {c} {v}: {why}")
        else:
            print(f"unmet: out of reach: {b}/{p} {c} {v}: best {u['measured']} against {u['limit']}; "
                  f"analysis: {u['analysis']}; attempts: {u['attempts']}")
    if refused:
        print(f"unmet: refused: {refused} of {len(unmet)} listed figure(s) not shown out of reach; no release "
              f"while {path} holds such a row")
        return 1
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec", default="spec/spec.tsv")
    ap.add_argument("--unmet", default="spec/unmet.tsv")
    ap.add_argument("--figures", default="build/figures")
    ap.add_argument("--out", default="build/report/spec.tsv")
    ap.add_argument("--block", action="append", help="check only these blocks")
    ap.add_argument("--job-corners", help="the corners this job measures (main job): other rows without a figure "
                                          "read 'not run'")
    ap.add_argument("--job-views", help="the views this job measures (with --job-corners)")
    ap.add_argument("--list-unmet", action="store_true", help="print the list of figures not met yet")
    ap.add_argument("--check-required", action="store_true",
                    help="only hold every limit to the customer's figure (column required): exit 1 on a weaker one")
    ap.add_argument("--release-guard", action="store_true",
                    help="with --list-unmet: exit 1 while it holds a row not shown out of reach")
    args = ap.parse_args()
    try:
        unmet = None if args.check_required else read_unmet(args.unmet)
        spec = None if args.list_unmet else read_spec(args.spec)
    except (TableError, OSError) as e:
        print(f"check_spec: malformed table: {e}", file=sys.stderr)
        return 2
    if args.check_required:
        n, bad = weaker_than_required(spec)
        for r, why in bad:
            print(f"check_spec: {r['block']}/{r['parameter']}: limit weaker than the customer's figure: {why}")
        print(f"check_spec: {n} rows with a numeric customer's figure, {len(bad)} with a weaker limit ({args.spec})")
        return 1 if bad else 0
    figs = read_figures(args.figures) if Path(args.figures).is_dir() else {}
    if args.list_unmet:
        return list_unmet(unmet, figs, args.unmet, args.release_guard)
    job_c = set(args.job_corners.split(",")) if args.job_corners else None
    job_v = set(args.job_views.split(",")) if args.job_views else None
    out = []
    for r in spec:
        if args.block and r["block"] not in args.block:
            continue
        for view in r["views"]:
            measured_block = figs.get((r["block"], view)) or {}
            for c in r["corners"]:
                values = measured_block.get((r["parameter"], c))
                u = unmet.get((r["block"], r["parameter"], c, view))
                m, verdict = judge(r, values)
                if u is not None:
                    if verdict == "PASS":
                        verdict = "FAIL (passes: remove it from spec/unmet.tsv)"
                    elif u["measured"] in NO_FIGURE and values is not None:
                        verdict = f"FAIL (listed as '{u['measured']}' but measured now: write the figure in the list)"
                    elif verdict in ("FAIL", "FAIL (missing)"):
                        verdict = "UNMET (listed)"
                    # a broken figure (NaN, not a number, two values) of a listed row still fails: the list
                    # excuses a figure that misses its limit, not one that cannot be read
                elif values is None and ((job_c is not None and c not in job_c) or
                                         (job_v is not None and view not in job_v)):
                    verdict = "not run"
                out.append([r["block"], r["parameter"], c, view, m, r["unit"], limit_text(r), r["required"], verdict])
    out += [x for x in list_errors(spec, unmet) if not args.block or x[0] in args.block]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(args.out).with_suffix(".tmp")
    tmp.write_text("\n".join("\t".join(x) for x in [OUT_COLS] + out) + "\n")
    tmp.replace(args.out)
    print_table(out)
    n = {k: sum(x[8].startswith(k) for x in out) for k in ("PASS", "FAIL", "UNMET", "not run")}
    print(f"\ncheck_spec: {n['PASS']} PASS, {n['FAIL']} FAIL, {n['UNMET']} UNMET (listed in {args.unmet}), "
          f"{n['not run']} not run (outside this job's corners/views) -> {args.out}")
    return 1 if n["FAIL"] else 0


if __name__ == "__main__":
    sys.exit(main())
