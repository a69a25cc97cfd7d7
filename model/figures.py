"""Shared helpers of the system model: paths, the filter response, and the figure file the checker reads."""
import os
from pathlib import Path
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORT = BUILD / "report"
PLOTS = ROOT / "docs" / "plots"
PAPER = Path(os.environ.get("SHARED", ROOT.parent / "shared")) / "reference" / \
    "monteiro-petraglia-leme_sc-iir-charge-programmed.txt"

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


def ripple_stopband(num, den):
    """(passband ripple dB on [0, PASS_EDGE], stopband attenuation dB on [STOP_EDGE, 1] below the passband peak)."""
    w, h = freq_response(num, den)
    pb = w <= PASS_EDGE * np.pi
    sb = w >= STOP_EDGE * np.pi
    top = h[pb].max()
    return top - h[pb].min(), top - h[sb].max()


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
