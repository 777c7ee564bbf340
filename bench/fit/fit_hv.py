#!/usr/bin/env python3
"""Square-law fit of the hv devices"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Keep numpy to one thread, since ngspice runs beside it
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
VDD = 3.3
LENGTH_UM = 1.0
WIDTHS_UM = (10.0, 2.0)
CORNER = "tt"
TEMP_C = 27.0
STEP_V = 0.01
MIN_POINTS = 8

# Gate ranges that set an inverter threshold between 1.1 V and 1.8 V
RANGES = {"nmos": (1.1, 1.8), "pmos": (1.5, 2.2)}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|"
                        r"Too (few|many) parameters|Undefined parameter", re.I | re.M)


class FitError(Exception):
    pass


def sweep_deck(flavour, width_um, length_um, corner=CORNER, temp_c=TEMP_C):
    # The device is diode-connected, so VDS = VGS, with its source and body on the rail as in an inverter.
    # vgate is the gate-source magnitude for both flavours, and its current is -Id in both.
    if flavour == "nmos":
        device = f"xdut gate gate 0 0 sg13_hv_nmos w={width_um}u l={length_um}u ng=1"
        source = "vgate gate 0 dc 0"
    elif flavour == "pmos":
        device = f"xdut gate gate rail rail sg13_hv_pmos w={width_um}u l={length_um}u ng=1"
        source = "vgate rail gate dc 0"
    else:
        raise FitError(f"unknown flavour {flavour!r}, expected nmos or pmos")
    return "\n".join([
        f"* sg13_hv_{flavour} W={width_um}u L={length_um}u diode sweep",
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {temp_c}",
        f"vrail rail 0 dc {VDD}",
        source,
        device,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=10",
        f"dc vgate 0 {VDD} {STEP_V}",
        "let id = -i(vgate)",
        "wrdata sweep.txt id",
        ".endc",
        ".end",
        "",
    ])


def run_sweep(flavour, width_um, folder, length_um=LENGTH_UM, ngspice="ngspice"):
    """Run one sweep in its own folder and return (vgs, id)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FitError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not spiceinit.is_file():
        raise FitError(f"no ngspice start-up file at {spiceinit}")
    if shutil.which(ngspice) is None:
        raise FitError(f"{ngspice} not found on PATH")

    # Prepare the run folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "sweep.sp").write_text(sweep_deck(flavour, width_um, length_um))

    # Run ngspice
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sweep.log").write_text(log)
    if done.returncode != 0:
        raise FitError(f"ngspice exited with {done.returncode}, see {folder / 'sweep.log'}")
    if errors := [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]:
        raise FitError(f"ngspice reported '{errors[0]}', see {folder / 'sweep.log'}")
    return parse_sweep(folder / "sweep.txt")


def parse_sweep(path):
    """Read a wrdata file of one scale and one vector."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise FitError(f"{path} holds no sweep")
    if len(lines[0]) != 2 or not lines[0][1].lower().startswith("id"):
        raise FitError(f"{path}: unexpected header {' '.join(lines[0])!r}")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise FitError(f"{path}: every row must hold two numbers")
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: the sweep holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise FitError(f"{path}: the gate voltage does not rise steadily")
    return table[:, 0], table[:, 1]


def fit_square_law(vgs, current, low, high, min_points=MIN_POINTS):
    """Fit Id = beta/2 (Vgs - Vt)^2 on sqrt(Id) over low <= Vgs <= high. Returns (vt, beta, worst relative error)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.shape != current.shape or vgs.ndim != 1:
        raise FitError("gate voltage and current differ in length")
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    count = int(inside.sum())
    if count < min_points:
        raise FitError(f"{count} points between {low} V and {high} V, at least {min_points} needed")
    vgs, current = vgs[inside], current[inside]
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise FitError("the current is not positive over the whole fit range")

    # Fit a line through sqrt(Id)
    slope, intercept = np.polyfit(vgs, np.sqrt(current), 1)
    if slope <= 0:
        raise FitError("sqrt(Id) does not rise with the gate voltage")
    vt = -intercept / slope
    beta = 2 * slope**2
    if not 0 < vt < low:
        raise FitError(f"fitted threshold {vt:.3f} V lies outside 0 V to {low} V")
    model = beta / 2 * (vgs - vt) ** 2
    worst = float(np.max(np.abs(model / current - 1)))
    return float(vt), float(beta), worst


def fit_device(flavour, width_um, folder, length_um=LENGTH_UM):
    low, high = RANGES[flavour]
    vgs, current = run_sweep(flavour, width_um, folder, length_um)
    vt, beta, worst = fit_square_law(vgs, current, low, high)
    return {"vt": vt, "k": beta * length_um / width_um, "worst": worst}


def toml_number(value):
    return f"{value:.6g}" if abs(value) >= 1e-3 else f"{value:.6e}"


def write_toml(path, fits, length_um=LENGTH_UM):
    main = WIDTHS_UM[0]
    lines = [
        "# Generated by bench/fit/fit_hv.py, do not edit.",
        f'corner = "{CORNER}"',
        f"temp_c = {TEMP_C:g}",
        f"vdd = {VDD:g}",
        f"l_um = {length_um:g}",
        f"w_um = {main:g}",
        f"vtn = {toml_number(fits[('nmos', main)]['vt'])}",
        f"vtp = {toml_number(fits[('pmos', main)]['vt'])}",
        f"kn = {toml_number(fits[('nmos', main)]['k'])}",
        f"kp = {toml_number(fits[('pmos', main)]['k'])}",
        f"vgs_n_range = [{RANGES['nmos'][0]:g}, {RANGES['nmos'][1]:g}]",
        f"vgs_p_range = [{RANGES['pmos'][0]:g}, {RANGES['pmos'][1]:g}]",
        f"step_v = {STEP_V:g}",
    ]
    for width in WIDTHS_UM[1:]:
        lines += ["", f"[w_{width:g}um]"]
        lines += [f"{name} = {toml_number(fits[(flavour, width)][key])}"
                  for name, flavour, key in (("vtn", "nmos", "vt"), ("vtp", "pmos", "vt"), ("kn", "nmos", "k"), ("kp", "pmos", "k"))]
    Path(path).write_text("\n".join(lines) + "\n")


def gate_length(text):
    """Parse a gate length in um, on the 5 nm grid."""
    try:
        length_um = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a length in um") from None
    nanometres = length_um * 1000
    if not (np.isfinite(length_um) and length_um > 0) or abs(nanometres - round(nanometres / 5) * 5) > 1e-6:
        raise argparse.ArgumentTypeError(f"{text} um is not a positive length on the 5 nm grid")
    return length_um


def make_fit(out, build, length_um=LENGTH_UM):
    fits = {}
    for width in WIDTHS_UM:
        for flavour in ("nmos", "pmos"):
            folder = Path(build, f"{flavour}_w{width:g}")
            print(f"sweep sg13_hv_{flavour} W={width:g}u L={length_um:g}u in {folder}", flush=True)
            fit = fits[(flavour, width)] = fit_device(flavour, width, folder, length_um)
            print(f"  vt = {fit['vt']:.4f} V, k' = {fit['k'] * 1e6:.3f} uA/V^2, worst error {fit['worst'] * 100:.2f} %", flush=True)

    write_toml(out, fits, length_um)
    main_width = WIDTHS_UM[0]
    ratio = fits[("nmos", main_width)]["k"] / fits[("pmos", main_width)]["k"]
    print(f"kn/kp = {ratio:.3f}", flush=True)
    print(f"wrote {out}", flush=True)
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit Vt and k' of the hv devices at tt.")
    parser.add_argument("--out", default=str(ROOT / "data/hv_fit.toml"))
    parser.add_argument("--build", default=str(ROOT / "build/fit"))
    parser.add_argument("--length", type=gate_length, default=LENGTH_UM, metavar="L_UM",
                        help=f"gate length of both devices in um (default {LENGTH_UM:g})")
    arguments = parser.parse_args(argv)
    make_fit(arguments.out, arguments.build, arguments.length)


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        sys.exit(f"fit_hv: {error}")
