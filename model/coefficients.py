"""make coefficients: the paper's programmed words (Table 1: each designed coefficient rounded to its nearest 8-bit
code) and the six words the detector is programmed with (model/detector_words.txt), through the circuit's mapping
(model/coeffmap.py): their frequency responses side by side, and the model's figures for the checker.

  python model/coefficients.py [--designed FILE | --words FILE] [--out DIR] [--no-plots]

Writes build/report/coefficients.tsv (the paper's words: section term designed programmed code dac6 bank2),
build/report/detector.tsv (the detector's words, same columns), build/report/words.tsv (set section term code: the
words of both sets, which model/response_check.py reads), build/report/response.tsv (filter ripple_db stopband_db
ripple_mc99_db stopband_mc1_db passband_edge stopband_edge), docs/plots/*.png and
build/figures/coeff_model/model/coefficients{,_mc}.tsv (the spread at corner mc_tt). Ripple and stopband come from the product of the sections
(figures.sections_db); the spread from the fixed-seed capacitor-mismatch Monte Carlo of figures.py. With --designed
or --words only that set is programmed (filter 'programmed') and no figure is written. On any error nothing is
written and the exit status is 2.
"""
import argparse
import sys
from pathlib import Path
import numpy as np

import coeffmap as cm
from figures import (PAPER, REPORT, PLOTS, PASS_EDGE, STOP_EDGE, DETECTOR_WORDS, RIPPLE_MAX_DB, STOPBAND_MIN_DB,
                     MC_DRAWS, MC_SEED, RIPPLE_PCT, STOPBAND_PCT, GRID_FINE, sections_db, ripple_stopband_sections,
                     spread_figures, write_atomic, write_figures)

HEADER = "section\tterm\tdesigned\tprogrammed\tcode\tdac6\tbank2"


def fmt(v):
    return "-" if isinstance(v, str) else ("nan" if v != v else f"{v:.4f}")


def with_product(rows):
    """rows plus the derived pole term a_p * beta (the z^-1 coefficient of the denominator)."""
    ap_row = next(r for r in rows if r[1] == "a_p")
    b_row = next(r for r in rows if r[1] == "beta")
    return rows + [("p1", "a_p*beta", ap_row[2] * b_row[2], ap_row[3] * b_row[3], "-", "-", "-")]


def table(rows):
    return "\n".join([HEADER] + ["\t".join([r[0], r[1], fmt(r[2]), fmt(r[3]), *[str(x) for x in r[4:]]])
                                  for r in rows]) + "\n"


def figures_of(poly, spread=True):
    """(ripple, stopband, ripple at the 99th percentile, stopband at the 1st) of the polynomials (zeros, pole) of
    cm.polynomials (nan unspread)."""
    zeros, (p1, beta) = poly
    ap = p1 / beta
    rip, att = ripple_stopband_sections(zeros, ap, beta, GRID_FINE)
    r99, a1 = spread_figures(zeros, ap, beta) if spread else (float("nan"), float("nan"))
    return rip, att, r99, a1


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--designed", help="file of 'section term value' lines (terms a, a_p, beta)")
    ap.add_argument("--words", help="file of 'section term word' lines: program these words instead")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--out", default=str(REPORT), help="report folder (build/report)")
    args = ap.parse_args()
    out = Path(args.out)
    default = not args.designed and not args.words
    try:
        table1, sets = None, {}
        if args.words:
            sets["programmed"] = cm.program_words(cm.read_lines(args.words, "word"))
            designed = None
        else:
            if args.designed:
                designed = cm.read_designed(args.designed)
            else:
                designed, table1 = cm.designed_from_table1(PAPER)
            sets["paper" if default else "programmed"] = cm.program(designed)
        if default:
            det = cm.program_words(cm.read_lines(DETECTOR_WORDS, "word"))
            if [(r[0], r[1]) for r in det] != [(d[0], d[1]) for d in designed]:
                raise cm.CoefficientError(f"{DETECTOR_WORDS}: need the terms "
                                          f"{' '.join(d[0] + '/' + d[1] for d in designed)} in that order")
            sets["detector"] = [(r[0], r[1], d[2], *r[3:]) for r, d in zip(det, designed)]
        polys = {name: cm.polynomials(rows) for name, rows in sets.items()}
    except (cm.CoefficientError, StopIteration, OSError) as e:
        print(f"coefficients: error: {e}", file=sys.stderr)
        return 2

    # responses: the designed coefficients, then each programmed set
    resp = {}
    if designed is not None:
        drows = [(d[0], d[1], d[2], d[2], "-", "-", "-") for d in designed]
        resp["designed"] = figures_of(cm.polynomials(drows), spread=False)
    for name, poly in polys.items():
        resp[name] = figures_of(poly, spread=default)
    rlines = ["filter\tripple_db\tstopband_db\tripple_mc99_db\tstopband_mc1_db\tpassband_edge\tstopband_edge"]
    for name, (rip, att, r99, a1) in resp.items():
        rlines.append(f"{name}\t{rip:.4f}\t{att:.3f}\t{r99:.4f}\t{a1:.3f}\t{PASS_EDGE}\t{STOP_EDGE}")

    figs = {}
    if default:
        rip, att, r99, a1 = resp["detector"]
        figs.update(ripple_prog=rip, stopband_prog=att)
        figs_mc = dict(ripple_mc99=r99, stopband_mc1=a1)
        werr = []
        for r in sets["paper"]:
            werr.append(abs(r[3] - r[2]) / (cm.B_STEP if r[1] == "beta" else cm.A_STEP))
        figs["word_err_max"] = max(werr)
    # every programmed zero on |z| = 1
    radius_err = max(abs(abs(z) - 1) for zeros, _ in polys.values() for a in zeros for z in np.roots([1.0, a, 1.0]))
    figs["notch_radius_err"] = radius_err

    # everything computed: now write
    first = next(iter(sets))
    write_atomic(out / "coefficients.tsv", table(with_product(sets[first])))
    if default:
        write_atomic(out / "detector.tsv", table(with_product(sets["detector"])))
        write_atomic(out / "words.tsv", "set\tsection\tterm\tcode\n" + "".join(
            f"{name}\t{r[0]}\t{r[1]}\t{r[4]}\n" for name, rows in sets.items() for r in rows))
    write_atomic(out / "response.tsv", "\n".join(rlines) + "\n")
    if default and out == REPORT:
        write_figures("coeff_model", "coefficients", figs)
        write_figures("coeff_model", "coefficients_mc", figs_mc, corner="mc_tt")
    if not args.no_plots and out == REPORT and default:
        plots(polys)

    # print: the words side by side, then the responses
    names = list(sets)
    paper_prog = {}
    if table1:
        for i in range(4):
            paper_prog[(f"z{i+1}", "a")] = table1[i][4]
        paper_prog[("p1", "a_p*beta")] = table1[4][4]
        paper_prog[("p1", "beta")] = table1[4][5]
    print("Coefficients (8-bit words: code = 64*bank2 + dac6; a = code/64 - 2, beta = code/256)")
    print(f"{'section':8} {'term':9} {'designed':>9} {'Table 1':>8}" +
          "".join(f" {n + ' code':>15} {'value':>8}" for n in names))
    allrows = {n: with_product(sets[n]) for n in names}
    for i, r in enumerate(allrows[first]):
        pp = paper_prog.get((r[0], r[1]))
        line = f"{r[0]:8} {r[1]:9} {fmt(r[2]):>9} {fmt(pp) if pp is not None else '':>8}"
        for n in names:
            x = allrows[n][i]
            line += f" {x[4]!s:>15} {fmt(x[3]):>8}"
        print(line)
    print(f"\nResponse (band edges normalised to fs/2: passband 0..{PASS_EDGE}, stopband {STOP_EDGE}..1; spread: "
          f"capacitor mismatch, {MC_DRAWS} draws of seed {MC_SEED})")
    print(f"{'filter':11} {'ripple dB':>9} {'stopband dB':>11} {f'ripple p{RIPPLE_PCT}':>10} "
          f"{f'stopband p{STOPBAND_PCT}':>11}   required: ripple <= {RIPPLE_MAX_DB} dB, stopband >= "
          f"{STOPBAND_MIN_DB} dB")
    for l in rlines[1:]:
        f = l.split("\t")
        note = {"paper": "  (the paper's words: reproduced, information only)",
                "detector": "  (the detector's words: judged)"}.get(f[0], "")
        print(f"{f[0]:11} {f[1]:>9} {f[2]:>11} {f[3]:>10} {f[4]:>11}{note}")
    print(f"max | |z| - 1 | over the programmed zeros: {radius_err:.2e}")
    return 0


def plots(polys):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3), dpi=90)
    w = np.linspace(0.0, np.pi, 4001)
    for name, (zeros, pole) in polys.items():
        h = sections_db(zeros, pole[0], pole[1], w)
        ax.plot(w / np.pi, h - h[w <= PASS_EDGE * np.pi].max(), label=f"{name}'s words", lw=1)
    ax.axvline(PASS_EDGE, color="grey", lw=0.5)
    ax.axvline(STOP_EDGE, color="grey", lw=0.5)
    ax.axhline(-STOPBAND_MIN_DB, color="grey", lw=0.5, ls="--")
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency / (fs/2)")
    ax.set_ylabel("|H| dB")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "magnitude.png")
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(3.4, 3.4), dpi=90)
    t = np.linspace(0, 2 * np.pi, 400)
    ax.plot(np.cos(t), np.sin(t), color="grey", lw=0.5)
    zeros, pole = polys["detector"]
    zs = np.concatenate([np.roots([1.0, a, 1.0]) for a in zeros])
    ps = np.roots([1.0, *pole])
    ax.plot(zs.real, zs.imag, "o", mfc="none", label="zeros")
    ax.plot(ps.real, ps.imag, "x", label="poles")
    ax.set_aspect("equal")
    ax.legend(fontsize=7)
    ax.set_title("the detector's words", fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOTS / "pole_zero.png")
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
