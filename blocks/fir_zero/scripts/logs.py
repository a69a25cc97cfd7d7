"""Reading a bench log for the fir_zero analysis scripts: a missing log or one with an ERROR line stops the script
with an error naming it (exit 2), so that no figure is computed from it. Writing a figure file whole or not at all."""
import re
import sys
from pathlib import Path


def die(prog, msg):
    print(f"{prog}: {msg}", file=sys.stderr)
    sys.exit(2)


def read(prog, path, what=""):
    where = f"{what}: " if what else ""
    p = Path(path)
    if not p.is_file():
        die(prog, f"{where}no log {path}")
    text = p.read_text(errors="replace")
    err = re.search(r"^ERROR (.*)$", text, re.M)
    if err:
        die(prog, f"{where}{err[1]} ({path})")
    return text


def write_figures(out, bench, corner, figs):
    """the figure file OUT (columns block bench corner view parameter value; block fir_zero, view schematic), written
    to a temporary name first and renamed, so that a stopped script leaves no half-written file"""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text("block\tbench\tcorner\tview\tparameter\tvalue\n" +
                   "".join(f"fir_zero\t{bench}\t{corner}\tschematic\t{k}\t{v:.6g}\n" for k, v in figs.items()))
    tmp.replace(out)
