"""Datasheet table from the checker's report (build/report/spec.tsv): one line per block, parameter and view, with
the value at the chosen corner, the worst value over the corners measured, the limit, the customer's figure (column required) and the
verdict over all corners; under it the list of figures not met yet (spec/unmet.tsv), one line per block,
parameter and view, with the value listed and the value measured in this run.

  python tools/datasheet.py [--report build/report/spec.tsv] [--unmet spec/unmet.tsv] [--corner tt] [--block B]
                            [--readme FILE]

Prints the Markdown tables and writes build/report/datasheet.md; with --readme, replaces the text between the
lines '<!-- datasheet -->' and '<!-- /datasheet -->' of FILE with them.
"""
import argparse
import sys
from pathlib import Path

from check_spec import read_unmet


def worst(vals, limit):
    nums = []
    for v in vals:
        try:
            nums.append(float(v))
        except ValueError:
            pass
    if not nums:
        return ""
    if limit.startswith(">="):
        return f"{min(nums):.4g}"
    if limit.startswith("<="):
        return f"{max(nums):.4g}"
    return f"{min(nums):.4g}..{max(nums):.4g}" if len(nums) > 1 else f"{nums[0]:.4g}"


def unmet_table(path, rows, blocks):
    """The list of figures not met yet, one line per block, parameter, view and reason (corners joined)."""
    now = {(r["block"], r["parameter"], r["corner"], r["view"]): r["measured"] for r in rows}
    groups = {}
    for key, u in sorted(read_unmet(path).items(), key=lambda kv: kv[1]["line"]):
        if blocks and key[0] not in blocks:
            continue
        g = groups.setdefault((key[0], key[1], key[3], u["limit"], u["why"], u["closes"]), [])
        g.append((key[2], u["measured"], now.get(key) or "-"))
    n = sum(len(g) for g in groups.values())
    out = ["", f"Figures not met yet ({path}): {n}" + (", each listed with the reason and what closes it"
                                                       if n else ""), ""]
    if n:
        out += ["| block | parameter | view | corners | listed | this run | limit | why | closes |",
                "|---|---|---|---|---|---|---|---|---|"]
        for (b, p, v, lim, why, closes), g in groups.items():
            # values per corner in the corners' order; one value where every corner has the same
            listed, ran = ([x[i] for x in g] for i in (1, 2))
            listed, ran = ("/".join(x) if len(set(x)) > 1 else x[0] for x in (listed, ran))
            out.append(f"| {b} | {p} | {v} | {','.join(c for c, _, _ in g)} | {listed} | {ran} | {lim} | {why} | "
                       f"{closes} |")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default="build/report/spec.tsv")
    ap.add_argument("--unmet", default="spec/unmet.tsv")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--block", action="append")
    ap.add_argument("--readme")
    args = ap.parse_args()
    lines = Path(args.report).read_text().splitlines()
    hdr = lines[0].split("\t")
    rows = [dict(zip(hdr, l.split("\t"))) for l in lines[1:]]
    groups = {}
    for r in rows:
        if args.block and r["block"] not in args.block:
            continue
        groups.setdefault((r["block"], r["parameter"], r["view"]), []).append(r)
    out = [f"| block | parameter | view | {args.corner} | worst | unit | limit | required | corners | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for (b, p, v), rs in groups.items():
        at = next((r["measured"] for r in rs if r["corner"] == args.corner), "")
        if not at and len(rs) == 1:
            at = rs[0]["measured"]
        # a corner this run did not reach (the main job runs tt only) is shown as not run, not as a failure;
        # the checker itself (CI) still fails a missing figure; a row with no corner measured reads "not run".
        # corners the checker read as 'not run' (outside the main job's corners and views: CI runs them)
        ran = [r for r in rs if r["verdict"] != "not run"]
        notrun = [r["corner"] for r in rs if r not in ran]
        verdicts = {r["verdict"] for r in ran}
        unmet = [r["corner"] for r in ran if r["verdict"].startswith("UNMET")]
        verdict = ("not run" if not ran else "FAIL" if any(x.startswith("FAIL") for x in verdicts) else
                   f"UNMET (listed: {','.join(unmet)})" if unmet else "PASS")
        if notrun and ran:
            verdict += f" (not run: {','.join(notrun)})"
        lim = rs[0]["limit"]
        try:
            at = f"{float(at):.4g}"
        except ValueError:
            pass
        out.append(f"| {b} | {p} | {v} | {at} | {worst([r['measured'] for r in rs], lim)} | {rs[0]['unit']} | "
                   f"{lim} | {rs[0]['required']} | {','.join(r['corner'] for r in rs)} | {verdict} |")
    text = "\n".join(out) + "\n" + unmet_table(args.unmet, rows, args.block)
    Path("build/report").mkdir(parents=True, exist_ok=True)
    Path("build/report/datasheet.md").write_text(text)
    print(text, end="")
    if args.readme:
        p = Path(args.readme)
        s = p.read_text()
        a, b = "<!-- datasheet -->", "<!-- /datasheet -->"
        if a not in s or b not in s:
            print(f"datasheet: {p} has no {a} ... {b} markers", file=sys.stderr)
            return 2
        p.write_text(s[: s.index(a) + len(a)] + "\n" + text + s[s.index(b):])
    return 0


if __name__ == "__main__":
    sys.exit(main())
