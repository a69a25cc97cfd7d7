"""The view leafpex shown converged: its figures against the same bench rerun two ways.

  python leafpex_converge.py --figures DIR --converge DIR [--corners tt,ss_hot,ff_cold] [--spec spec/spec.tsv]
                             [--out TSV]

--figures holds the view's runs as `make leafpex` writes them (DIR/leafpex-<corner>/fir_zero/leafpex/<bench>/
<corner>/figures.tsv, the bench of that corner: tb_coeffs_ext or tb_coeffs_ext_tight, whichever reltol the corner's
figures are converged at); --converge the reruns of `make leafpex-converge`: view leafpex_rev (the extracted
netlists' elements in reverse order, the same bench) and view leafpex_tight (the same bench at a third of its
reltol or less), DIR/fir_zero/<view>/<bench>/<corner>/figures.tsv. Each run's folder must hold one bench: none or
two is an error. For each corner, rerun and row (a_err_lsb palin_err gain_err_pct memory) the figure must lie
within a tenth of the row's limit of the view's (the limit: the larger magnitude of the row's min and max in
spec/spec.tsv). Prints one line per comparison and writes them to --out (columns corner rerun parameter leafpex
rerun diff tenth verdict), and one line per corner naming the benches compared; exit 0 when all are within, 1 when
one is not, 2 when a figure file, a figure or a limit is missing or a value is not a number (no comparison is then
made for it: it is a failure, never a pass).
"""
import argparse
import math
import sys
from pathlib import Path

ROWS = ["a_err_lsb", "palin_err", "gain_err_pct", "memory"]
RERUNS = ["leafpex_rev", "leafpex_tight"]


def limits(spec):
    lim = {}
    for line in Path(spec).read_text().splitlines():
        f = line.split("\t")
        if len(f) > 4 and f[0] == "fir_zero" and f[1] in ROWS:
            lim[f[1]] = max(abs(float(v)) for v in f[3:5] if v != "-")
    return lim


def run_file(view_dir, corner):
    """(bench, the figures.tsv of the one bench run at corner under view_dir), or (None, an error text)."""
    found = sorted(Path(view_dir).glob(f"*/{corner}/figures.tsv"))
    if len(found) != 1:
        return None, (f"no figure file {view_dir}/<bench>/{corner}/figures.tsv" if not found else
                      f"{len(found)} benches run at {corner} in {view_dir}: " + ", ".join(f.parts[-3] for f in found))
    return found[0].parts[-3], found[0]


def figures(path):
    """{parameter: value} of one run's figures.tsv; a missing file or an unparsed value: an error text."""
    if path is None or isinstance(path, str):
        return path
    p = Path(path)
    if not p.is_file():
        return f"no figure file {path}"
    out = {}
    for n, line in enumerate(p.read_text().splitlines()[1:], 2):
        f = line.split("\t")
        if len(f) != 6:
            return f"{path}:{n}: garbled line {line!r}"
        try:
            v = float(f[5])
        except ValueError:
            return f"{path}:{n}: {f[4]} = {f[5]!r} is not a number"
        if math.isnan(v):
            return f"{path}:{n}: {f[4]} is NaN"
        if f[4] in out:
            return f"{path}:{n}: {f[4]} twice"
        out[f[4]] = v
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--figures", required=True)
    ap.add_argument("--converge", required=True)
    ap.add_argument("--corners", default="tt,ss_hot,ff_cold")
    ap.add_argument("--spec", default="spec/spec.tsv")
    ap.add_argument("--out")
    o = ap.parse_args()
    lim = limits(o.spec)
    lines, bad, broken = [], 0, 0
    for c in o.corners.split(","):
        bbench, bfile = run_file(f"{o.figures}/leafpex-{c}/fir_zero/leafpex", c)
        base = figures(bfile)
        for view in RERUNS:
            bench, afile = run_file(f"{o.converge}/fir_zero/{view}", c)
            alt = figures(afile)
            print(f"# {c}: the view's {bbench or '-'} against {view}'s {bench or '-'}")
            for p in ROWS:
                why = next((x for x in (base, alt) if isinstance(x, str)), None)
                if why is None and (p not in base or p not in alt):
                    why = f"{p} missing from the {'view' if p not in base else view} run at {c}"
                if why is None and p not in lim:
                    why = f"no limit of fir_zero/{p} in {o.spec}"
                if why is not None:
                    broken += 1
                    lines.append(f"{c}\t{view}\t{p}\t-\t-\t-\t-\tFAIL ({why})")
                    continue
                d, tenth = abs(base[p] - alt[p]), lim[p] / 10
                ok = d <= tenth
                bad += not ok
                lines.append(f"{c}\t{view}\t{p}\t{base[p]:.6g}\t{alt[p]:.6g}\t{d:.3g}\t{tenth:g}\t"
                             f"{'converged' if ok else 'NOT CONVERGED'}")
    text = "corner\trerun\tparameter\tleafpex\trerun\tdiff\ttenth\tverdict\n" + "\n".join(lines) + "\n"
    print(text, end="")
    if o.out:
        Path(o.out).parent.mkdir(parents=True, exist_ok=True)
        Path(o.out).write_text(text)
    print(f"leafpex_converge: {len(lines) - bad - broken} of {len(lines)} within a tenth of their limits"
          f"{f', {bad} not' if bad else ''}{f', {broken} not measured' if broken else ''}")
    sys.exit(2 if broken else 1 if bad else 0)


if __name__ == "__main__":
    main()
