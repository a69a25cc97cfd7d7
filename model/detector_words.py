"""make words: the six words the detector is programmed with, chosen jointly on the 8-bit code lattice.

  python model/detector_words.py [--out FILE]     (default model/detector_words.txt)

The paper's words (Table 1) round each designed coefficient to its nearest code on its own; they give 51.55 dB of
stopband at our band edges, under the specification's 51.7 dB. Here the four zero terms a_i, a_p and beta are chosen
together, with the capacitor mismatch of Hand analysis, section 7 in the figure of merit:

1. Nominal search: every combination within +-BOX codes of a centre (first: the nearest codes of the designed
   coefficients), ripple and stopband from the product of sections on GRID_SEARCH points.
2. Mismatch: each combination that meets both limits nominally (at most CANDIDATES, by nominal margin; the best
   FALLBACK by nominal margin when none does) gets a fixed-seed Monte Carlo on the search draws (SEARCH_DRAWS,
   the same for every combination); its margin is min(1.0 dB - ripple at the 99th percentile, stopband at the
   1st percentile - 51.7 dB). The FINAL best are judged on the specification's draws (MC_DRAWS, MC_SEED, GRID_MC
   points: the figures model/coefficients.py reports); the largest margin wins (ties: the smaller codes).
3. If the winner sits on an edge of the box, the box moves to it and steps 1-2 repeat, at most BOXES boxes.

Writes the words file (its header says how they were found and their margin) only when the search completed; on
any error nothing is written and the exit status is 2.
"""
import argparse
import itertools
import sys
from pathlib import Path
import numpy as np

import coeffmap as cm
from figures import (PAPER, DETECTOR_WORDS, PASS_EDGE, STOP_EDGE, RIPPLE_MAX_DB, STOPBAND_MIN_DB, SIGMA_A,
                     SIGMA_BETA_REL, MC_SEED, MC_DRAWS, SEARCH_SEED, SEARCH_DRAWS, RIPPLE_PCT, STOPBAND_PCT, GRID_FINE, GRID_MC, GRID_SEARCH,
                     band_figures, sections_db, ripple_stopband_sections, mismatch_draws, spread_figures,
                     write_atomic)

BOX = 3            # codes either side of the centre, every term
BOXES = 4          # boxes at most (the box moves while the winner sits on its edge)
CANDIDATES = 2000  # combinations taken to the search's Monte Carlo, at most
FALLBACK = 50      # taken when no combination meets both limits nominally
FINAL = 20         # best by the search's Monte Carlo, judged on the specification's draws
TERMS = [("z1", "a"), ("z2", "a"), ("z3", "a"), ("z4", "a"), ("p1", "a_p"), ("p1", "beta")]


def values(codes):
    """codes (z1..z4, a_p, beta) -> (zeros, a_p, beta)."""
    return [cm.a_from_code(c) for c in codes[:4]], cm.a_from_code(codes[4]), cm.beta_from_code(codes[5])


def margin(rip, att):
    return np.minimum(RIPPLE_MAX_DB - rip, att - STOPBAND_MIN_DB)


def nominal_box(centre, w):
    """Every combination within +-BOX of centre: (codes array (n, 6), nominal margin (n,))."""
    k = np.arange(-BOX, BOX + 1)
    for c in centre:
        if not 0 <= c - BOX and c + BOX <= 255:
            raise cm.CoefficientError(f"the box +-{BOX} around code {c} leaves the 8-bit range")
    zc = [np.array([cm.a_from_code(centre[i] + d) for d in k]) for i in range(4)]
    one = [sections_db(z[:, None], 0.0, 0.0, w) for z in zc]           # |a + 2 cos w| of each zero, per code
    n = len(k)
    zsum = (one[0][:, None, None, None] + one[1][None, :, None, None] + one[2][None, None, :, None]
            + one[3][None, None, None, :]).reshape(-1, len(w))
    zidx = np.array(list(itertools.product(range(n), repeat=4)))
    codes, marg = [], []
    for ia, ib in itertools.product(range(n), repeat=2):
        ap, beta = cm.a_from_code(centre[4] + k[ia]), cm.beta_from_code(centre[5] + k[ib])
        pole = sections_db(np.zeros((0,)), ap * beta, beta, w)
        rip, att = band_figures(zsum + pole, w)
        codes.append(np.column_stack([np.array(centre[:4]) + k[zidx], np.full(len(zidx), centre[4] + k[ia]),
                                      np.full(len(zidx), centre[5] + k[ib])]))
        marg.append(margin(rip, att))
    return np.concatenate(codes), np.concatenate(marg)


def search(centre, sdraws, draws, log):
    w = np.linspace(0.0, np.pi, GRID_SEARCH)
    seen = []
    for box in range(1, BOXES + 1):
        codes, marg = nominal_box(centre, w)
        order = np.lexsort((*codes.T[::-1], -marg))                      # margin down, then the smaller codes
        meet = int((marg >= 0).sum())
        take = order[:min(meet, CANDIDATES)] if meet else order[:FALLBACK]
        scored = []
        for i in take:
            zeros, ap, beta = values(codes[i])
            r99, a1 = spread_figures(zeros, ap, beta, sdraws, GRID_SEARCH)
            scored.append((-float(margin(r99, a1)), tuple(int(c) for c in codes[i])))
        scored.sort()
        final = []
        for _, c in scored[:FINAL]:
            zeros, ap, beta = values(c)
            r99, a1 = spread_figures(zeros, ap, beta, draws, GRID_MC)
            final.append((-float(margin(r99, a1)), c, r99, a1))
        final.sort()
        best = final[0]
        edge = any(abs(b - c) == BOX for b, c in zip(best[1], centre))
        log.append(f"box {box} around {list(centre)}: {len(codes)} combinations, {meet} meet both limits "
                   f"nominally, {len(take)} taken to the Monte Carlo; best {list(best[1])} margin "
                   f"{-best[0]:.4f} dB{' (on the box edge)' if edge else ''}")
        seen.append(best)
        if not edge or list(best[1]) == list(centre):
            break
        centre = list(best[1])
    return min(seen)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(DETECTOR_WORDS))
    args = ap.parse_args()
    try:
        designed, _ = cm.designed_from_table1(PAPER)
        paper = [r[4] for r in cm.program(designed)]
        draws = mismatch_draws()
        log = []
        neg, codes, r99, a1 = search(paper, mismatch_draws(SEARCH_DRAWS, SEARCH_SEED), draws, log)
    except (cm.CoefficientError, OSError, StopIteration) as e:
        print(f"detector_words: error: {e}", file=sys.stderr)
        return 2
    zeros, apv, beta = values(codes)
    rip, att = ripple_stopband_sections(zeros, apv, beta, GRID_FINE)
    pz, pap, pb = values(paper)
    prip, patt = ripple_stopband_sections(pz, pap, pb, GRID_FINE)
    p99, p1 = spread_figures(pz, pap, pb, draws, GRID_MC)
    mg = min(RIPPLE_MAX_DB - r99, a1 - STOPBAND_MIN_DB)
    head = [
        "# The six words the detector is programmed with (code = 64 bank2 + dac6; a = code/64 - 2, beta = code/256).",
        "# Written by model/detector_words.py (make words): the four zero terms, a_p and beta chosen together on the",
        f"# 8-bit code lattice, every combination within +-{BOX} codes of the nearest codes of the designed",
        "# coefficients (the box moved while the best sat on its edge), those meeting both limits nominally ranked",
        f"# under capacitor mismatch (sigma a = {SIGMA_A}, sigma beta/beta = {SIGMA_BETA_REL}, Hand analysis, section 7;",
        f"# {SEARCH_DRAWS} draws of seed {SEARCH_SEED}), the best {FINAL} judged on {MC_DRAWS} draws of seed {MC_SEED},",
        f"# the largest margin kept. Band edges {PASS_EDGE} and {STOP_EDGE} of fs/2.",
        *[f"#   {l}" for l in log],
        f"# nominal ({GRID_FINE} points): ripple {rip:.3f} dB, stopband {att:.2f} dB",
        f"# with mismatch ({GRID_MC} points): ripple {r99:.3f} dB at the {RIPPLE_PCT}th percentile, stopband "
        f"{a1:.2f} dB at the {STOPBAND_PCT}st",
        f"# margin against {RIPPLE_MAX_DB} dB and {STOPBAND_MIN_DB} dB: {mg:.4f} dB "
        f"(ripple {RIPPLE_MAX_DB - r99:.4f}, stopband {a1 - STOPBAND_MIN_DB:.3f})"
        + ("" if mg >= 0 else ": the limits are NOT met with the mismatch spread"),
        f"# the paper's words {paper}, each the nearest code on its own: ripple {prip:.3f} dB, stopband {patt:.2f} dB;",
        f"#   with mismatch {p99:.3f} dB and {p1:.2f} dB",
    ]
    body = [f"{s} {t} {c:08b}" for (s, t), c in zip(TERMS, codes)]
    text = "\n".join(head + body) + "\n"
    write_atomic(args.out, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
