# Deck runs outside signoff

import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
FAILED = re.compile(r"^[ \t]*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)
ERROR = re.compile(r"^[ \t]*(error|fatal)\b|simulation\(s\) aborted|no such command|Unable to open|"
                   r"Too (few|many) parameters|Undefined parameter", re.I | re.M)
KIT_SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def deck_lines(path, top=True):
    # Drop the title and .end and read includes in place, as signoff does
    path = Path(path)
    lines = path.read_text().splitlines()[1 if top else 0:]
    for line in lines:
        include = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", line.strip(), re.I)
        if include:
            yield from deck_lines(path.parent / include[1], top=False)
        elif line.strip().lower() != ".end":
            yield line


def run_deck(deck, cells, folder, params="", spiceinit=None):
    """Run a deck with the given cells and trailing .params; return (figures, problems, log)."""
    deck = Path(deck)
    name = deck.stem
    text = "\n".join([f"* {name} test", ".param vdd=3.3", cells, *deck_lines(deck), params, ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    start = spiceinit.read_text() if spiceinit else ""
    (folder / ".spiceinit").write_text(start + "\nset num_threads=1\nset numdgt=10\n")
    print(f"run {name} in {folder}", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [match[0] for match in ERROR.finditer(log)] + [f"{match[1] or match[2]} failed" for match in FAILED.finditer(log)]
    problems += [f"exit {done.returncode}"] * (done.returncode != 0)
    figures = {}
    for key, word in VALUE.findall(log):
        try:
            figures[key.lower()] = float(word)
        except ValueError:
            pass
    return figures, problems, log
