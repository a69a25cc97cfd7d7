"""Reading a bench log for the fir_zero analysis scripts: a missing log or one with an ERROR line stops the script
with an error naming it (exit 2), so that no figure is computed from it."""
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
