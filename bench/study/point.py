# Candidate design points on the bank's own benches

import copy
import csv
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import generator

ROOT = generator.ROOT
LIMITS = "signoff/tiq_bank.limits.toml"
BENCHES = {
    "transfer": ("bench/tiq_bank/transfer.sp", "python3 bench/post/linearity.py"),
    "supply": ("bench/tiq_bank/supply.sp", None),
    "step": ("bench/tiq_bank/step.sp", "python3 bench/post/settle.py step"),
    "wake": ("bench/tiq_bank/wake.sp", "python3 bench/post/settle.py wake"),
}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# One fit per gate length, shared by every candidate of that length
_fits = {}
_fit_lock = threading.Lock()


class PointError(RuntimeError):
    pass


def variant(base, **changes):
    """A copy of a design point with keys changed; a key names its table as table.key."""
    design = copy.deepcopy(base)
    for dotted, value in changes.items():
        table, _, key = dotted.rpartition(".")
        values = design[table] if table else design
        if key not in values:
            raise PointError(f"no key {dotted} in the design point")
        values[key] = value
    return generator.check_design(design, "candidate")


def small_device(area_um2, l_um, finger_max_um=1.5, grid_nm=5):
    """Width on the grid of the smaller device at a given area, in the fewest fingers of at most finger_max_um."""
    length_nm = round(l_um * 1000)
    width_nm = round(area_um2 * 1e6 / length_nm / grid_nm) * grid_nm
    fingers = math.ceil(width_nm / (finger_max_um * 1000))
    width_nm = math.ceil(width_nm / (fingers * grid_nm)) * fingers * grid_nm
    return width_nm / 1000, fingers


def fit(length_um, folder):
    """The square-law fit at one gate length, made once under folder."""
    key = round(length_um * 1000)
    with _fit_lock:
        if key not in _fits:
            out = Path(folder) / f"fit_l{key}" / "hv_fit.toml"
            if not out.is_file():
                print(f"fit at L = {length_um:g} um in {out.parent}", flush=True)
                generator.make_fit(length_um, out, out.parent / "sweeps")
            _fits[key] = out
        return _fits[key]


def prepare(design, folder, fits, jobs=2, ketiq=generator.KETIQ, benches=tuple(BENCHES)):
    """Size and generate one candidate in folder, and write its sign-off configuration."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design_path = folder / "design_point.toml"
    text = generator.design_text(design, f"Candidate design point {folder.name}")

    # Size again whenever the folder holds another design point
    if design_path.is_file() and design_path.read_text() != text:
        for stale in (folder / "sizing.csv", folder / "views" / "tiq_bank.spice"):
            stale.unlink(missing_ok=True)
    design_path.write_text(text)
    sizing = folder / "sizing.csv"
    if not sizing.is_file():
        print(f"{folder.name}: ketiq size on {jobs} jobs", flush=True)
        generator.size(design_path, fit(design["comparator"]["l_um"], fits), sizing, folder / "size", jobs, ketiq)
    views = folder / "views"
    if not (views / "tiq_bank.spice").is_file():
        generator.run([ketiq, "gen", "--design", design_path, "--sizing", sizing, "--out", views],
                      folder / "gen.log")
        if not (views / "tiq_bank.spice").is_file():
            raise PointError(f"ketiq gen wrote no tiq_bank.spice in {views}")
    # Give the supply deck the candidate's own range, which it reads from design.inc beside it
    decks = folder / "decks"
    decks.mkdir(exist_ok=True)
    (decks / "supply.sp").write_text((ROOT / BENCHES["supply"][0]).read_text())
    (decks / "design.inc").write_text((views / "design.inc").read_text())
    config = folder / "tiq_bank.toml"
    config.write_text(configuration(views, benches, decks))
    return config


def configuration(views, benches, decks=None):
    views = os.path.relpath(views, ROOT)
    lines = [f'include = "{LIMITS}"', "", "[library]", 'parasitics = "rc"', 'cells = ["tiq_bank"]',
             'layout = ""', f'schematic = "{views}/{{cell}}.spice"']
    for name in benches:
        deck, post = BENCHES[name]
        if decks is not None and (Path(decks) / Path(deck).name).is_file():
            deck = os.path.relpath(Path(decks) / Path(deck).name, ROOT)
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"']
        if post:
            lines.append(f'post = "{post}"')
    return "\n".join(lines) + "\n"


def simulate(config, bench, corner, samples=0, at=None):
    """Run one bench at one corner with signoff sim; return {figure: value} and the run folder."""
    config = Path(config)
    suffix = f"_mc{samples}" if samples else ""
    out = config.parent / "sim" / f"{bench}_{corner}{suffix}"
    command = ["signoff", "sim", str(os.path.relpath(config, ROOT)), bench, "--schematic", "-j", "1",
               "--samples", str(samples), "--corner", corner, "--out", str(os.path.relpath(out, ROOT))]
    if at:
        command += ["--at", at]
    # Run the post scripts on this interpreter, which holds spicelib
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    environment = dict(os.environ, OMP_NUM_THREADS="1", PATH=path)
    log = out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    values = out / "spec" / "values.csv"
    if not values.is_file():
        raise PointError(f"signoff sim wrote no {values} (see {log})")

    # A missed row still leaves figures; a run that gave none is an error
    run = out / "spec" / bench / corner
    if done.returncode != 0 and "not measured" in log.read_text(errors="replace"):
        raise PointError(f"signoff sim of {bench} at {corner} measured nothing (see {log})")
    logs = [run / "run.log"] + ([run / "post.log"] if BENCHES[bench][1] else [])
    return read_figures(*logs), out


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(*logs):
    """Every 'name = number' line of the deck's and the post script's output; a missing log or
    a figure whose value is not a number fails."""
    figures = {}
    for log in logs:
        if not Path(log).is_file():
            raise PointError(f"no log {log}")
        for line in Path(log).read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match or " " in line.split("=")[0].strip():
                continue
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PointError(f"{log}: {match[1]} reads {match[2]!r}, not a number") from None
    return figures


def values(out):
    """Rows of signoff's values.csv of one run."""
    with open(Path(out) / "spec" / "values.csv") as handle:
        return list(csv.DictReader(handle))
