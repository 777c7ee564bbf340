# Slice thresholds of a generated bank

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COUNT = 63
VDD = 3.3
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

SIZING_HEADER = ("k", "target_v", "wn_um", "fingers_n", "wp_um", "fingers_p", "vt_v", "residual_mv", "step_mv")
SLICE_PORTS = ("vin", "sel", "selb", "t", "vdd", "vss")

COARSE_START = 0.5
COARSE_STOP = 2.8
COARSE_STEP = 5e-3
FINE_HALF_WIDTH = 3.5e-3
FINE_STEP = 10e-6

# Lines in ngspice output that mean the run cannot be trusted
FAULT_PATTERN = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such vector|could not find|unknown subckt|gmin stepping failed|unable to open",
    re.IGNORECASE,
)


class SizingError(ValueError):
    pass


class NetlistError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    vdd: float = VDD

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process corner {self.process!r}, expected one of {', '.join(PROCESSES)}")

    @property
    def model(self):
        return f"mos_{self.process}"

    @property
    def name(self):
        temperature = f"{self.temperature:g}".replace("-", "m")
        supply = "" if abs(self.vdd - VDD) < 1e-9 else f"_{self.vdd:.1f}".replace(".", "v")
        return f"{self.process}_{temperature}{supply}"

    @property
    def label(self):
        supply = "" if abs(self.vdd - VDD) < 1e-9 else f" {self.vdd:.1f} V"
        return f"{self.process} {self.temperature:g} C{supply}"


SIGNOFF = (Corner("tt", 27), Corner("ss", -40), Corner("ss", 85), Corner("ff", -40), Corner("ff", 85))


@dataclass(frozen=True)
class SliceSize:
    k: int
    target_v: float
    wn_um: float
    fingers_n: int
    wp_um: float
    fingers_p: int
    vt_v: float
    residual_mv: float
    step_mv: float


@dataclass
class Sizing:
    rows: list
    comments: list

    @property
    def targets(self):
        return np.array([row.target_v for row in self.rows])


def read_sizing(path, count=COUNT):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing table {path}")
    comments, lines = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            if lines:
                raise SizingError(f"{path}:{number}: comment after the header")
            comments.append(line)
        elif line.strip():
            lines.append((number, line))
    if not lines:
        raise SizingError(f"{path} holds no header")
    number, header = lines[0]
    if tuple(field.strip() for field in header.split(",")) != SIZING_HEADER:
        raise SizingError(f"{path}:{number}: header must be {','.join(SIZING_HEADER)}, found {header!r}")

    # Convert each row, refusing anything that is not a whole row of finite numbers
    rows = []
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(SIZING_HEADER):
            raise SizingError(f"{path}:{number}: {len(fields)} fields, expected {len(SIZING_HEADER)}")
        try:
            values = [int(field) if name in ("k", "fingers_n", "fingers_p") else float(field)
                      for name, field in zip(SIZING_HEADER, fields)]
        except ValueError as error:
            raise SizingError(f"{path}:{number}: unparsed row ({error})") from None
        if not all(np.isfinite(values)):
            raise SizingError(f"{path}:{number}: value that is not finite")
        row = SliceSize(*values)
        if min(row.wn_um, row.wp_um) <= 0 or min(row.fingers_n, row.fingers_p) < 1:
            raise SizingError(f"{path}:{number}: widths and finger counts must be positive")
        rows.append(row)

    # Demand the slices 1 to count in order
    indices = [row.k for row in rows]
    if indices != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(indices))
        raise SizingError(f"{path}: slices must run k = 1 to {count} in order"
                          + (f", missing {missing}" if missing else f", found {indices[:5]}..."))
    return Sizing(rows=rows, comments=comments)


def slice_name(k):
    return f"tiq_slice{k}"


def read_slices(path, count=COUNT):
    """Check that a slices netlist defines tiq_slice1..count once each, with the slice ports."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no slices netlist {path}")
    defined = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}:{number}: .subckt without a name")
        name = words[1]
        if name in defined:
            raise NetlistError(f"{path}:{number}: subcircuit {name} defined twice")
        defined[name] = tuple(words[2:])
    for k in range(1, count + 1):
        ports = defined.get(slice_name(k))
        if ports is None:
            raise NetlistError(f"{path} does not define {slice_name(k)}")
        if ports != SLICE_PORTS:
            raise NetlistError(f"{slice_name(k)} of {path} has ports {' '.join(ports)}, expected {' '.join(SLICE_PORTS)}")
    extra = sorted(name for name in defined if name.startswith("tiq_slice")
                   and name[len("tiq_slice"):].isdigit() and int(name[len("tiq_slice"):]) > count)
    if extra:
        raise NetlistError(f"{path} defines slices beyond {count}: {extra}")
    return [slice_name(k) for k in range(1, count + 1)]


def deck_header(title, netlist, corner, slices, beside=None):
    """Opening lines of a sweep deck: the corner, the supplies with every slice in its active mode, and for each
    (k, offset) of slices an offset source that puts slice k's vin at the sweep plus offset.

    beside(k), when given, returns lines that follow slice k's instance."""
    lines = [
        f"* {title}",
        f".include {netlist}",
        f".lib cornerMOShv.lib {corner.model}",
        f".temp {corner.temperature:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vsel sel 0 {corner.vdd:g}",
        "vselb selb 0 0",
        "vin vin 0 0",
    ]
    for k, offset in slices:
        lines.append(f"voffset{k} vin{k} vin dc {offset:.9f}")
        lines.append(f"xslice{k} vin{k} sel selb t{k} vdd 0 {slice_name(k)}")
        if beside is not None:
            lines += beside(k)
    return lines


def sweep_control(sweep, data_file, outputs):
    """Closing lines of a sweep deck: a dc sweep of vin on one thread, its outputs written to data_file."""
    start, stop, step = sweep
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"dc vin {start:.9f} {stop:.9f} {step:.9g}",
        f"wrdata {data_file} {' '.join(outputs)}",
        ".endc",
        ".end",
    ]


def threshold_deck(netlist, corner, offsets, sweep, data_file, outputs=None):
    """Deck of every slice in its active mode, slice k's vin at the sweep plus offsets[k - 1]."""
    if outputs is None:
        outputs = [f"v(t{k})" for k in range(1, len(offsets) + 1)]
    lines = deck_header("tiq slice thresholds", netlist, corner, enumerate(offsets, start=1))
    return "\n".join(lines + sweep_control(sweep, data_file, outputs)) + "\n"


# Copy the kit's .spiceinit into the run folder, as the kit expects
def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no .spiceinit under PDK_ROOT ({spiceinit})")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    return folder


def run_deck(deck, folder, stem, columns, ngspice="ngspice"):
    folder = prepare_folder(folder)
    deck_path = folder / f"{stem}.cir"
    data_path = folder / f"{stem}.txt"
    log_path = folder / f"{stem}.log"
    deck_path.write_text(deck)
    data_path.unlink(missing_ok=True)

    # Run one ngspice process on one thread, on this kit whatever PDK the shell names
    if shutil.which(ngspice) is None:
        raise SimulationError(f"ngspice not found ({ngspice})")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck_path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    faults = [line.strip() for line in log.splitlines() if FAULT_PATTERN.search(line)]
    if faults:
        raise SimulationError(f"ngspice reported '{faults[0]}', see {log_path}")
    return read_data(data_path, columns)


def read_data(path, columns):
    """Read a wrdata file of one scale and the given number of vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    if len(header) != columns + 1:
        raise MeasureError(f"{path} has {len(header) - 1} vectors, expected {columns}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"unparsed line in {path}: {error}") from None
    if any(len(row) != columns + 1 for row in rows):
        raise MeasureError(f"{path} has rows of the wrong length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"the sweep of {path} does not rise steadily")
    return table[:, 0], table[:, 1:]


def crossing(sweep, response, level):
    """Sweep value where response rises through level exactly once, by linear interpolation."""
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or sweep.size < 2 or sweep.shape != response.shape:
        raise MeasureError("sweep and response must be equal vectors of two or more points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise MeasureError("sample that is not finite")
    above = response > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise MeasureError(f"no crossing of {level:g} V inside the sweep")
    if changes.size > 1:
        raise MeasureError(f"{changes.size} crossings of {level:g} V, expected one")
    if above[0]:
        raise MeasureError(f"the crossing of {level:g} V falls, expected it to rise")
    i = int(changes[0])
    x0, x1 = sweep[i], sweep[i + 1]
    y0, y1 = response[i], response[i + 1]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)), (float(x0), float(x1))


def measure(netlist, corner, folder, count=COUNT, ngspice="ngspice"):
    """VT_k of every slice of a slices netlist at one corner, read at t_k crossing VDD/2 rising."""
    read_slices(netlist, count)
    folder = prepare_folder(folder)
    shutil.copyfile(netlist, folder / "slices.spice")
    level = corner.vdd / 2

    # Bracket each transition on the coarse grid
    sweep, data = run_deck(
        threshold_deck("slices.spice", corner, [0.0] * count, (COARSE_START, COARSE_STOP, COARSE_STEP), "coarse.txt"),
        folder, "coarse", count, ngspice)
    centres = np.empty(count)
    for k in range(1, count + 1):
        try:
            _, (low, high) = crossing(sweep, data[:, k - 1], level)
        except MeasureError as error:
            raise MeasureError(f"{corner.name} k={k} coarse sweep: {error}") from None
        centres[k - 1] = 0.5 * (low + high)

    # Read each transition in its own window around the coarse bracket
    sweep, data = run_deck(
        threshold_deck("slices.spice", corner, centres, (-FINE_HALF_WIDTH, FINE_HALF_WIDTH, FINE_STEP), "fine.txt"),
        folder, "fine", count, ngspice)
    thresholds = np.empty(count)
    for k in range(1, count + 1):
        try:
            offset, _ = crossing(sweep, data[:, k - 1], level)
        except MeasureError as error:
            raise MeasureError(f"{corner.name} k={k} fine sweep: {error}") from None
        thresholds[k - 1] = centres[k - 1] + offset

    write_thresholds(folder / "vt.csv", thresholds)
    return thresholds


def supply_current(netlist, corner, folder, v_lo, v_hi, count=COUNT, step=1e-3, ngspice="ngspice"):
    """Mean and peak supply current in amperes of every slice active, vin swept from v_lo to v_hi."""
    read_slices(netlist, count)
    folder = prepare_folder(folder)
    shutil.copyfile(netlist, folder / "slices.spice")
    _, data = run_deck(threshold_deck("slices.spice", corner, [0.0] * count, (v_lo, v_hi, step), "supply.txt",
                                      outputs=["i(vdd)"]), folder, "supply", 1, ngspice)

    # Take the current out of vdd, which ngspice reports as negative
    current = -data[:, 0]
    if np.any(current <= 0):
        raise MeasureError(f"{corner.name}: supply current is not positive over the sweep")
    return float(current.mean()), float(current.max())


def write_thresholds(path, thresholds):
    rows = ["k,vt_v"] + [f"{k},{vt:.7f}" for k, vt in enumerate(thresholds, start=1)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_thresholds(path, count=COUNT):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no thresholds {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "k,vt_v":
        raise MeasureError(f"{path} has no k,vt_v header")
    try:
        pairs = [(int(k), float(vt)) for k, vt in (line.split(",") for line in lines[1:] if line.strip())]
    except ValueError as error:
        raise MeasureError(f"unparsed line in {path}: {error}") from None
    if [k for k, _ in pairs] != list(range(1, count + 1)):
        raise MeasureError(f"{path} must hold k = 1 to {count} in order")
    return np.array([vt for _, vt in pairs])


def measure_corners(jobs, workers, count=COUNT, keep_going=False):
    """Run (netlist, corner, folder) jobs through a pool of workers, one ngspice process each at a time.

    With keep_going, a job that fails returns its exception in place of the thresholds."""
    def one(job):
        netlist, corner, folder = job
        started = time.monotonic()
        try:
            thresholds = measure(netlist, corner, folder, count)
        except (NetlistError, SimulationError, MeasureError) as error:
            if not keep_going:
                raise
            print(f"{folder}: failed: {error}", flush=True)
            return error
        print(f"{folder}: VT_1 {thresholds[0]:.4f} V, VT_{count} {thresholds[-1]:.4f} V "
              f"in {time.monotonic() - started:.0f} s", flush=True)
        return thresholds

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
