# Lone comparator chains in ngspice

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COUNT = 63
V_LO = 1.10
V_HI = 1.80
VDD = 3.3

GRID_UM = 0.005
COMPARATOR_L_UM = 1.0
SMALL_AREA_UM2 = 4.5
BOOSTER_LN_UM = 0.45
BOOSTER_LP_UM = 0.40
BOOSTER_WN_UM = 1.0
BOOSTER_STAGES = 3

COARSE_START = 0.5
COARSE_STOP = 2.8
COARSE_STEP = 5e-3
FINE_HALF_WIDTH = 3.5e-3
FINE_STEP = 10e-6

# Lines in ngspice output that mean the run cannot be trusted
FAULT_PATTERN = re.compile(
    r"^\s*error|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such vector|could not find|unknown subckt|gmin stepping failed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    model: str
    temperature: float
    vdd: float = VDD

    @property
    def label(self):
        supply = "" if abs(self.vdd - VDD) < 1e-9 else f" {self.vdd:.1f} V"
        return f"{self.model.removeprefix('mos_')} {self.temperature:g} C{supply}"


@dataclass(frozen=True)
class Size:
    wn: float
    wp: float


def targets(v_lo=V_LO, v_hi=V_HI, count=COUNT):
    k = np.arange(1, count + 1)
    return v_lo + k * (v_hi - v_lo) / (count + 1)


def snap(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 3)


# Map log(Wp/Wn) to widths with the smaller device held at the area floor
def widths_from_ratio(log_ratio, length_um=COMPARATOR_L_UM, area_um2=SMALL_AREA_UM2):
    small = area_um2 / length_um
    if log_ratio >= 0:
        return Size(wn=small, wp=small * math.exp(log_ratio))
    return Size(wn=small * math.exp(-log_ratio), wp=small)


def _device(name, drain, gate, flavour, width_um, length_um):
    bulk_source = "0 0" if flavour == "nmos" else "vdd vdd"
    return f"X{name} {drain} {gate} {bulk_source} sg13_hv_{flavour} w={width_um:.6g}u l={length_um:.6g}u ng=1"


def chain_deck(corner, sizes, booster_wp, offsets, sweep, data_file, length_um=COMPARATOR_L_UM,
               stages=BOOSTER_STAGES):
    """Deck of one lone chain per size, gate k driven at vin + offsets[k]."""
    start, stop, step = sweep
    lines = [
        "* tiq lone chains",
        f".lib cornerMOShv.lib {corner.model}",
        f".temp {corner.temperature:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vin vin 0 0",
    ]
    outputs = []
    for k, (size, offset) in enumerate(zip(sizes, offsets), start=1):
        lines.append(f"vg{k} g{k} vin dc {offset:.9f}")
        lines.append(_device(f"cn{k}", f"a{k}", f"g{k}", "nmos", size.wn, length_um))
        lines.append(_device(f"cp{k}", f"a{k}", f"g{k}", "pmos", size.wp, length_um))
        node = f"a{k}"
        for stage in range(1, stages + 1):
            out = f"t{k}" if stage == stages else f"b{stage}_{k}"
            lines.append(_device(f"bn{stage}_{k}", out, node, "nmos", BOOSTER_WN_UM, BOOSTER_LN_UM))
            lines.append(_device(f"bp{stage}_{k}", out, node, "pmos", booster_wp, BOOSTER_LP_UM))
            node = out
        outputs.append(f"v({node})")
    lines += _control(f"dc vin {start:.9f} {stop:.9f} {step:.9g}", data_file, outputs)
    return "\n".join(lines) + "\n"


def booster_deck(corner, booster_wps, data_file):
    lines = [
        "* booster thresholds",
        f".lib cornerMOShv.lib {corner.model}",
        f".temp {corner.temperature:g}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vin vin 0 0",
    ]
    outputs = []
    for index, wp in enumerate(booster_wps, start=1):
        lines.append(_device(f"n{index}", f"y{index}", "vin", "nmos", BOOSTER_WN_UM, BOOSTER_LN_UM))
        lines.append(_device(f"p{index}", f"y{index}", "vin", "pmos", wp, BOOSTER_LP_UM))
        outputs.append(f"v(y{index})")
    lines += _control(f"dc vin 0 {corner.vdd:g} 1m", data_file, outputs)
    return "\n".join(lines) + "\n"


def _control(analysis, data_file, outputs):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        analysis,
        f"wrdata {data_file} {' '.join(outputs)}",
        ".endc",
        ".end",
    ]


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


def run_deck(deck, folder, stem, expected_columns, ngspice="ngspice"):
    folder = prepare_folder(folder)
    deck_path = folder / f"{stem}.cir"
    data_path = folder / f"{stem}.txt"
    log_path = folder / f"{stem}.log"
    deck_path.write_text(deck)
    if data_path.exists():
        data_path.unlink()

    # Run one ngspice process on one thread
    if shutil.which(ngspice) is None:
        raise SimulationError(f"ngspice not found ({ngspice})")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck_path.name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    faults = [line for line in (result.stdout + result.stderr).splitlines() if FAULT_PATTERN.search(line)]
    if faults:
        raise SimulationError(f"ngspice reported: {faults[0].strip()} (see {log_path})")
    return read_data(data_path, expected_columns)


def read_data(path, expected_columns):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    if len(header) != expected_columns + 1:
        raise MeasureError(f"{path} has {len(header) - 1} vectors, expected {expected_columns}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"unparsed line in {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != expected_columns + 1:
        raise MeasureError(f"{path} has ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds non-finite values")
    return table[:, 0], table[:, 1:]


def crossing(sweep, response, level, rising=True):
    """Sweep value where response passes level once, by linear interpolation."""
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.size < 2 or sweep.shape != response.shape:
        raise MeasureError("sweep and response must be equal vectors of two or more points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise MeasureError("non-finite sample")
    above = response > level
    if rising and (above[0] or not above[-1]):
        raise MeasureError("no rising crossing inside the sweep")
    if not rising and (not above[0] or above[-1]):
        raise MeasureError("no falling crossing inside the sweep")
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise MeasureError(f"{changes.size} crossings, expected one")
    i = int(changes[0])
    x0, x1 = sweep[i], sweep[i + 1]
    y0, y1 = response[i], response[i + 1]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)), (float(x0), float(x1))


def chain_thresholds(corner, sizes, booster_wp, folder, stem="chains", length_um=COMPARATOR_L_UM,
                     stages=BOOSTER_STAGES):
    level = corner.vdd / 2
    count = len(sizes)
    rising = stages % 2 == 1

    # Find each transition on the coarse grid
    sweep, data = run_deck(
        chain_deck(corner, sizes, booster_wp, [0.0] * count,
                   (COARSE_START, COARSE_STOP, COARSE_STEP), f"{stem}_coarse.txt", length_um, stages),
        folder, f"{stem}_coarse", count,
    )
    centres = []
    for k in range(count):
        try:
            _, (low, high) = crossing(sweep, data[:, k], level, rising)
        except MeasureError as error:
            raise MeasureError(f"{corner.name} k={k + 1} coarse: {error}") from None
        centres.append(0.5 * (low + high))

    # Read each transition in its own window around the coarse bracket
    sweep, data = run_deck(
        chain_deck(corner, sizes, booster_wp, centres,
                   (-FINE_HALF_WIDTH, FINE_HALF_WIDTH, FINE_STEP), f"{stem}_fine.txt", length_um, stages),
        folder, f"{stem}_fine", count,
    )
    thresholds = np.empty(count)
    for k in range(count):
        try:
            offset, _ = crossing(sweep, data[:, k], level, rising)
        except MeasureError as error:
            raise MeasureError(f"{corner.name} k={k + 1} fine: {error}") from None
        thresholds[k] = centres[k] + offset
    return thresholds


def booster_thresholds(corner, booster_wps, folder, stem="booster"):
    sweep, data = run_deck(booster_deck(corner, booster_wps, f"{stem}.txt"), folder, stem, len(booster_wps))
    return np.array([crossing(sweep, data[:, i], corner.vdd / 2, rising=False)[0] for i in range(len(booster_wps))])


@dataclass
class Bank:
    sizes: list
    targets: np.ndarray
    length_um: float
    booster_wp: float


def read_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no size table {path}")
    rows = path.read_text().splitlines()
    if not rows or not rows[0].startswith("k,"):
        raise MeasureError(f"{path} has no size header")
    header = rows[0].split(",")
    sizes, goal, lengths, booster_wp = [], [], set(), None
    try:
        for row in rows[1:]:
            record = dict(zip(header, row.split(",")))
            if record.get("k") == "booster":
                booster_wp = float(record["wp_um"])
                continue
            sizes.append(Size(wn=float(record["wn_um"]), wp=float(record["wp_um"])))
            goal.append(float(record["target_v"]))
            lengths.add(float(record["l_um"]))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"unparsed row in {path}: {error}") from None
    if booster_wp is None or len(sizes) != COUNT:
        raise MeasureError(f"{path} needs {COUNT} comparator rows and a booster row")
    if len(lengths) != 1:
        raise MeasureError(f"comparators of {path} do not share one length: {sorted(lengths)}")
    return Bank(sizes=sizes, targets=np.array(goal), length_um=lengths.pop(), booster_wp=booster_wp)
