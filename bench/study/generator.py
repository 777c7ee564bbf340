# Design points, fits and ketiq calls

import math
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KETIQ = ROOT / "target" / "release" / "ketiq"

sys.path.insert(0, str(ROOT / "bench" / "fit"))
import fit_hv  # noqa: E402

# Keys of a design point, and whether each holds a count
DESIGN_KEYS = {
    None: {"vdd": False, "v_lo": False, "v_hi": False},
    "comparator": {"l_um": False, "small_w_um": False, "small_fingers": True, "finger_max_um": False},
    "booster": {"count": True, "wn_um": False, "ln_um": False, "wp_um": False, "lp_um": False},
    "selector": {"s1_wn_um": False, "s1_wp_um": False, "s1_fingers": True, "s1_l_um": False, "s2_w_um": False, "s2_l_um": False},
}
COUNT_KEYS = {key: count for keys in DESIGN_KEYS.values() for key, count in keys.items()}


class GeneratorError(RuntimeError):
    pass


def check_design(design, source="design point"):
    for table, keys in DESIGN_KEYS.items():
        values = design if table is None else design.get(table)
        where = source if table is None else f"[{table}] of {source}"
        if not isinstance(values, dict):
            raise GeneratorError(f"{source} has no [{table}] table")
        for key, count in keys.items():
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise GeneratorError(f"{where} needs a number {key}, found {value!r}")
            if count and not isinstance(value, int):
                raise GeneratorError(f"{where}: {key} must be a whole number, found {value!r}")
            if not (math.isfinite(value) and value > 0):
                raise GeneratorError(f"{where}: {key} must be positive, found {value!r}")
    if not design["v_lo"] < design["v_hi"] < design["vdd"]:
        raise GeneratorError(f"{source}: need v_lo < v_hi < vdd")
    return design


def read_design(path):
    path = Path(path)
    if not path.is_file():
        raise GeneratorError(f"no design point {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError(f"{path}: {error}") from None
    return check_design(design, str(path))


def _value(key, value):
    if COUNT_KEYS.get(key):
        return str(value)
    return repr(float(value))


def design_text(design, title):
    """TOML of a design point, counts as integers and every other value with a decimal point."""
    check_design(design)
    lines = [f"# {title}"]
    lines += [f"{key} = {_value(key, design[key])}" for key in DESIGN_KEYS[None]]
    for table, keys in DESIGN_KEYS.items():
        if table is None:
            continue
        lines += ["", f"[{table}]"]
        lines += [f"{key} = {_value(key, design[table][key])}" for key in keys]
    return "\n".join(lines) + "\n"


def write_design(path, design, title):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(design_text(design, title))


def make_fit(length_um, out, folder):
    """Square-law fit at one gate length, written to out, sweeps under folder."""
    try:
        fit_hv.make_fit(out, folder, length_um)
    except fit_hv.FitError as error:
        raise GeneratorError(f"fit at L = {length_um:g} um: {error}") from None
    return Path(out)


def run(command, log_path):
    """Run a ketiq command with the kit's environment and keep its output beside the results."""
    binary = Path(command[0])
    if not binary.is_file() or not os.access(binary, os.X_OK):
        raise GeneratorError(f"no ketiq binary at {binary}, build it with cargo build --release")
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.monotonic()
    with log_path.open("w") as log:
        result = subprocess.run([str(part) for part in command], stdout=log, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = log_path.read_text().strip().splitlines()[-3:]
        raise GeneratorError(f"{binary.name} {command[1]} exited with {result.returncode}: "
                             f"{' | '.join(tail)} (see {log_path})")
    return time.monotonic() - started


def snapshot(folder, ketiq=KETIQ):
    """Copy the ketiq binary into a run folder, so that a rebuild during a long run cannot mix two versions."""
    ketiq = Path(ketiq)
    if not ketiq.is_file():
        raise GeneratorError(f"no ketiq binary at {ketiq}, build it with cargo build --release")
    Path(folder).mkdir(parents=True, exist_ok=True)
    copy = Path(folder) / "ketiq"
    shutil.copy2(ketiq, copy)
    return copy


def size(design, fit, out, runs, jobs, ketiq=KETIQ):
    command = [ketiq, "size", "--design", Path(design).resolve(), "--fit", Path(fit).resolve(),
               "--out", Path(out).resolve(), "--runs", Path(runs).resolve(), "--jobs", str(jobs)]
    Path(out).unlink(missing_ok=True)
    elapsed = run(command, Path(out).with_suffix(".log"))
    if not Path(out).is_file():
        raise GeneratorError(f"ketiq size wrote no {out}")
    return elapsed


def slices(design, sizing, out, ketiq=KETIQ):
    command = [ketiq, "slices", "--design", Path(design).resolve(), "--sizing", Path(sizing).resolve(),
               "--out", Path(out).resolve()]
    Path(out).unlink(missing_ok=True)
    elapsed = run(command, Path(out).with_suffix(".log"))
    if not Path(out).is_file():
        raise GeneratorError(f"ketiq slices wrote no {out}")
    return elapsed
