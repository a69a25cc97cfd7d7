"""Shared procedures of the system model: paths, the filter response, and the figure file the checker reads."""
import os
from pathlib import Path
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORT = BUILD / "report"
PLOTS = ROOT / "docs" / "plots"
PAPER = Path(os.environ.get("SHARED", ROOT.parent / "shared")) / "reference" / \
    "monteiro-petraglia-leme_sc-iir-charge-programmed.txt"
# the six words the detector is programmed with (model/detector_words.py finds them; every model of the detector
# reads them from here)
DETECTOR_WORDS = ROOT / "model" / "detector_words.txt"

# The specification's filter figures (spec/spec.tsv: the customer's 1.0 dB and 51.7 dB, Monteiro, Petraglia and
# Leme, section 4): tools/check_spec.py judges the rows; these are the targets of the word search.
RIPPLE_MAX_DB, STOPBAND_MIN_DB = 1.0, 51.7

# Capacitor mismatch of the programmed coefficients (Hand analysis, section 7): sigma of a (and a_p) and the
# relative sigma of beta. The spread is judged at the percentiles RIPPLE_PCT and STOPBAND_PCT of MC_DRAWS draws of
# seed MC_SEED (the 99th percentile of 10000 draws is known to +-0.0013 dB here); the word search ranks its
# candidates on other draws (SEARCH_SEED, SEARCH_DRAWS), so that the judged figure is not the one it selected on.
SIGMA_A, SIGMA_BETA_REL = 0.004, 0.001
MC_SEED, MC_DRAWS = 20261217, 10000
SEARCH_SEED, SEARCH_DRAWS = 20261218, 300
RIPPLE_PCT, STOPBAND_PCT = 99, 1

# frequency grids (points on w = 0..pi): the judged nominal figures, the Monte Carlo, the word search (the
# spread's percentiles agree within 1e-5 dB from 2001 to 100001 points once the band edges are on the grid)
GRID_FINE, GRID_MC, GRID_SEARCH = 200001, 4001, 2001

# Band edges, normalised to fs/2 (the paper's "frequencia de corte normalizada: 0,3"). The stopband edge 0.45 is
# the edge at which the paper's designed coefficients give its 51.7 dB (measured by `make coefficients`).
PASS_EDGE = 0.30
STOP_EDGE = 0.45


def freq_response(num, den, n=200001):
    """|H| in dB on w = 0..pi (n points); num, den are polynomials in z^-1."""
    w = np.linspace(0.0, np.pi, n)
    z1 = np.exp(-1j * w)
    h = np.polyval(num[::-1], z1) / np.polyval(den[::-1], z1)
    return w, 20 * np.log10(np.abs(h) + 1e-300)


def cascade(zeros, pole=None):
    """Numerator and denominator in z^-1 of prod(1 + a z^-1 + z^-2) / (1 + p1 z^-1 + p2 z^-2)."""
    num = np.array([1.0])
    for a in zeros:
        num = np.convolve(num, [1.0, a, 1.0])
    den = np.array([1.0, *pole]) if pole is not None else np.array([1.0])
    return num, den


def band_masks(w):
    """Passband [0, PASS_EDGE] and stopband [STOP_EDGE, 1] masks on the grid w (rad), each edge included where
    the grid has it: a grid point within 1e-9 of a step of the edge counts as the edge (the response is steep
    there, and linspace puts 0.3 pi a rounding error either side of it)."""
    tol = 1e-9 * (w[1] - w[0])
    return w <= PASS_EDGE * np.pi + tol, w >= STOP_EDGE * np.pi - tol


def ripple_stopband(num, den):
    """(passband ripple dB on [0, PASS_EDGE], stopband attenuation dB on [STOP_EDGE, 1] below the passband peak)."""
    w, h = freq_response(num, den)
    return band_figures(h, w)


def band_figures(h, w):
    """(ripple dB on [0, PASS_EDGE], stopband attenuation dB on [STOP_EDGE, 1] below the passband peak) of responses
    h (dB, last axis on the grid w)."""
    pb, sb = band_masks(w)
    top = h[..., pb].max(-1)
    return top - h[..., pb].min(-1), top - h[..., sb].max(-1)


def sections_db(zeros, p1, p2, w):
    """|H| in dB of prod_i (1 + a_i z^-1 + z^-2) / (1 + p1 z^-1 + p2 z^-2) on w, section by section in closed form:
    |1 + a e^-jw + e^-2jw| = |a + 2 cos w|. zeros: (..., n) array; p1, p2: arrays of shape (...)."""
    zeros = np.asarray(zeros, float)
    c = np.cos(w)
    h = np.zeros(zeros.shape[:-1] + w.shape)
    for i in range(zeros.shape[-1]):
        h += 20 * np.log10(np.abs(zeros[..., i, None] + 2 * c) + 1e-300)
    p1 = np.asarray(p1, float)[..., None]
    p2 = np.asarray(p2, float)[..., None]
    re = 1 + p1 * c + p2 * np.cos(2 * w)
    im = p1 * np.sin(w) + p2 * np.sin(2 * w)
    return h - 10 * np.log10(re * re + im * im)


def ripple_stopband_sections(zeros, ap, beta, n=GRID_FINE):
    """Ripple and stopband (dB) of the ideal filter with zero terms a_i and pole terms a_p, beta (denominator
    1 + a_p beta z^-1 + beta z^-2), from the product of sections (sections_db) on n points."""
    w = np.linspace(0.0, np.pi, n)
    rip, att = band_figures(sections_db(zeros, ap * beta, beta, w), w)
    return float(rip), float(att)


def mismatch_draws(n=MC_DRAWS, seed=MC_SEED):
    """Fixed-seed standard normal draws, one row per run: columns a_1..a_4, beta, a_p."""
    return np.random.default_rng(seed).standard_normal((n, 6))


def mismatch_spread(zeros, ap, beta, draws, n=GRID_MC, chunk=100):
    """Ripple and stopband (arrays over the draws) of the filter with each coefficient moved by capacitor mismatch:
    a_i + SIGMA_A d_i, beta (1 + SIGMA_BETA_REL d_5), a_p + SIGMA_A d_6."""
    w = np.linspace(0.0, np.pi, n)
    rips, atts = [], []
    for k in range(0, len(draws), chunk):
        d = draws[k:k + chunk]
        z = np.asarray(zeros, float)[None, :] + SIGMA_A * d[:, :4]
        b = beta * (1 + SIGMA_BETA_REL * d[:, 4])
        a = ap + SIGMA_A * d[:, 5]
        r, s = band_figures(sections_db(z, a * b, b, w), w)
        rips.append(r)
        atts.append(s)
    return np.concatenate(rips), np.concatenate(atts)


def spread_figures(zeros, ap, beta, draws=None, n=GRID_MC):
    """(ripple at the RIPPLE_PCT percentile, stopband at the STOPBAND_PCT percentile) over the mismatch draws."""
    return tail_figures(*mismatch_spread(zeros, ap, beta, mismatch_draws() if draws is None else draws, n))


def tail_figures(rips, atts):
    """The judged tails of a spread: the ripple's upper (RIPPLE_PCT) and the stopband's lower (STOPBAND_PCT)."""
    return float(np.percentile(rips, RIPPLE_PCT)), float(np.percentile(atts, STOPBAND_PCT))


def write_figures(block, bench, rows, corner="tt", view="model", root=None):
    """rows: {parameter: value}. Writes <root>/<block>/<view>/<bench>.tsv (root: build/figures) in the
    checker's format."""
    d = Path(root or BUILD / "figures") / block / view
    d.mkdir(parents=True, exist_ok=True)
    tmp = d / f".{bench}.tsv.tmp"
    with open(tmp, "w") as f:
        f.write("block\tbench\tcorner\tview\tparameter\tvalue\n")
        for p, v in rows.items():
            f.write(f"{block}\t{bench}\t{corner}\t{view}\t{p}\t{v:.6g}\n")
    tmp.replace(d / f"{bench}.tsv")


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name("." + path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
