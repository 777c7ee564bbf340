#!/usr/bin/env python3
# Comparator mismatch study

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import bank  # noqa: E402
import generator  # noqa: E402
import point  # noqa: E402
from post.linearity import LinearityError, linearity, read_thresholds  # noqa: E402
from squarelaw import ratio_for  # noqa: E402

ROOT = generator.ROOT
COUNT = 63
SAMPLES = 40
CORNER = "tt"
MISSING_DNL_LSB = -0.9
FRACTION_MIN = 0.9
SHARE_DESIGNED = 0.99
L_UM = 1.5
HAND_CODES = (1, 32, 63)
MISMATCH_LIB = Path("ihp-sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moshv_mismatch.lib")
KIT_KEYS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")
LINEARITY = ("lsb_mv", "dnl6_min_lsb", "dnl6_max_lsb", "inl6_min_lsb", "inl6_max_lsb")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.I | re.M)


@dataclass(frozen=True)
class Candidate:
    v_lo: float
    v_hi: float
    area_um2: float

    @property
    def name(self):
        area = f"{self.area_um2:g}".replace(".", "p")
        return f"r{round(self.v_lo * 100):03d}_{round(self.v_hi * 100):03d}_a{area}"

    @property
    def label(self):
        return f"{self.area_um2:g} um2, {self.v_lo:.2f} V to {self.v_hi:.2f} V"


CANDIDATES = (Candidate(1.10, 1.80, 2.25), Candidate(1.10, 1.80, 3.0), Candidate(1.10, 1.80, 4.5),
              Candidate(1.10, 1.80, 6.75), Candidate(1.10, 1.80, 9.0), Candidate(1.00, 1.90, 4.5))


class StudyError(RuntimeError):
    pass


# Sample statistics


def fraction_free(flags):
    """Share of samples free of missing codes, from one 0 or 1 per sample."""
    flags = list(flags)
    if not flags:
        raise StudyError("no samples")
    for flag in flags:
        if isinstance(flag, bool) or flag not in (0, 1):
            raise StudyError(f"no_missing_codes must be 0 or 1, found {flag!r}")
    return sum(flags) / len(flags)


def _matrix(values, what):
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{what} are not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise StudyError(f"{what} need two or more samples of two or more values, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        sample, index = np.argwhere(~np.isfinite(table))[0]
        raise StudyError(f"{what} not finite in sample row {sample + 1} at k = {index + 1}")
    return table


def sigma_by_code(thresholds):
    """Sample standard deviation of each VT_k over the samples (one row a sample)."""
    return _matrix(thresholds, "thresholds").std(axis=0, ddof=1)


def extremes(values):
    """(least, its 1-based index) and (greatest, its index), the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError("extremes need a vector of finite numbers")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return (float(values[low]), low + 1), (float(values[high]), high + 1)


def dnl_matrix(thresholds):
    """Endpoint-fit DNL of every sample, one row a sample."""
    table = _matrix(thresholds, "thresholds")
    try:
        return np.array([linearity(row).dnl for row in table])
    except LinearityError as error:
        raise StudyError(str(error)) from None


def worst_dnl(dnl, seeds):
    """Least and greatest DNL over every sample and code, each as (value, seed, code)."""
    table = _matrix(dnl, "DNL values")
    if len(seeds) != table.shape[0]:
        raise StudyError(f"{len(seeds)} seeds for {table.shape[0]} samples")
    found = []
    for pick in (np.argmin, np.argmax):
        sample, code = np.unravel_index(int(pick(table)), table.shape)
        found.append((float(table[sample, code]), seeds[sample], int(code) + 1))
    return tuple(found)


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StudyError("RMS needs finite numbers")
    return float(np.sqrt(np.mean(values ** 2)))


def dnl_spread(dnl):
    """Each code's DNL sigma over the samples, and their RMS over the codes."""
    table = _matrix(dnl, "DNL values")
    sigma = table.std(axis=0, ddof=1)
    if np.any(sigma <= 0):
        raise StudyError("a code's DNL does not vary over the samples, so mismatch did not act")
    return sigma, rms(sigma)


def room(sigma_lsb):
    """Sigmas of DNL between a code at its ideal width and the missing-code threshold."""
    if not (math.isfinite(sigma_lsb) and sigma_lsb > 0):
        raise StudyError(f"sigma of DNL must be a positive number, found {sigma_lsb!r}")
    return -MISSING_DNL_LSB / sigma_lsb


def predicted_fraction(mean, sigma):
    """Gaussian estimate of the share free of missing codes, each code taken alone."""
    mean, sigma = np.asarray(mean, dtype=float), np.asarray(sigma, dtype=float)
    if mean.ndim != 1 or mean.shape != sigma.shape or mean.size == 0:
        raise StudyError("mean and sigma must be equal vectors")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(sigma)) and np.all(sigma > 0)):
        raise StudyError("mean and sigma must be finite, and sigma positive")
    normal = NormalDist()
    return float(np.prod([normal.cdf((m - MISSING_DNL_LSB) / s) for m, s in zip(mean, sigma)]))


def required_room(share=SHARE_DESIGNED, codes=COUNT - 1):
    """Sigmas that give the expected share free of missing codes over independent codes of equal sigma."""
    if not 0 < share < 1 or codes < 1:
        raise StudyError("share must lie between 0 and 1, over one or more codes")
    return -NormalDist().inv_cdf(1 - share ** (1 / codes))


def pass_chance(share, samples=SAMPLES, fraction=FRACTION_MIN):
    """Chance that a run of samples reaches fraction when each sample is free with probability share."""
    needed = math.ceil(fraction * samples - 1e-9)
    return sum(math.comb(samples, free) * share ** free * (1 - share) ** (samples - free)
               for free in range(needed, samples + 1))


def pick(results, room_min):
    """Smallest area whose share reaches FRACTION_MIN and whose room reaches room_min, or None."""
    kept = [result for result in results
            if result["fraction"] >= FRACTION_MIN and result["room"] >= room_min]
    return min(kept, key=lambda result: result["area_um2"], default=None)


# Pelgrom estimate


def kit_mismatch(path):
    """The kit's hv mismatch parameters, {(flavour, key): value}."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no mismatch library {path}")
    found = {}
    for match in re.finditer(r"^\.param\s+sg13g2_hv_(nmos|pmos)_(\w+?)\s*=\s*(\S+)", path.read_text(), re.M):
        try:
            found[(match[1], match[2])] = float(match[3])
        except ValueError:
            raise StudyError(f"{path}: unparsed value in '{match[0]}'") from None
    missing = [f"sg13g2_hv_{flavour}_{key}" for flavour in ("nmos", "pmos") for key in KIT_KEYS
               if (flavour, key) not in found]
    if missing:
        raise StudyError(f"{path} lacks {', '.join(missing)}")
    return found


def pelgrom(vm, wn_um, wp_um, l_um, vdd, vtn, vtp, kit, beta=False):
    """sigma(VM) in volts of square-law inverters, with dVM/dVtn and dVM/d|Vtp|.

    The kit draws each device's own delvto with sigma delvto_mm/sqrt(W L); with beta, the
    factuo, dw and dl draws are added through dVM/d(ln beta).
    """
    vm, wn_um, wp_um = (np.asarray(value, dtype=float) for value in (vm, wn_um, wp_um))
    if np.any(wn_um <= 0) or np.any(wp_um <= 0) or l_um <= 0:
        raise StudyError("device sizes must be positive")
    if np.any(vm <= vtn) or np.any(vm >= vdd - vtp):
        raise StudyError("a switching point lies outside Vtn to VDD - |Vtp|")
    root = ratio_for(vm, vdd, vtn, vtp)
    dvm_dvtn = root / (1 + root)
    dvm_dvtp = -1 / (1 + root)
    area_n, area_p = wn_um * l_um, wp_um * l_um
    sigma_vtn = kit[("nmos", "delvto_mm")] / np.sqrt(area_n)
    sigma_vtp = kit[("pmos", "delvto_mm")] / np.sqrt(area_p)
    variance = (dvm_dvtn * sigma_vtn) ** 2 + (dvm_dvtp * sigma_vtp) ** 2
    if beta:
        # dVM/d(ln bn) = -dVM/d(ln bp) = (Vtn - VM) sqrt(r) / (2 (1 + sqrt(r)))
        dvm_dbeta = (vtn - vm) * root / (2 * (1 + root))
        um_per_m = 1e6
        ln_beta_n = (kit[("nmos", "factuo_mm")] ** 2 / area_n + (kit[("nmos", "dw_mm")] * um_per_m / wn_um) ** 2
                     + (kit[("nmos", "dl_mm")] * um_per_m / l_um) ** 2)
        ln_beta_p = (kit[("pmos", "factuo_mm")] ** 2 / area_p + (kit[("pmos", "dw_mm")] * um_per_m / wp_um) ** 2
                     + (kit[("pmos", "dl_mm")] * um_per_m / l_um) ** 2)
        variance = variance + dvm_dbeta ** 2 * (ln_beta_n + ln_beta_p)
    return np.sqrt(variance), dvm_dvtn, dvm_dvtp


# Runs and their outputs


def read_figures(text, required):
    """{name: value} of a post script's output; every line must be a figure or the script's own note."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("linearity: "):
            continue
        match = FIGURE.match(line)
        if not match:
            raise StudyError(f"unparsed line '{line}'")
        try:
            value = float(match[2])
        except ValueError:
            raise StudyError(f"unparsed value in '{line}'") from None
        if not math.isfinite(value):
            raise StudyError(f"value that is not finite in '{line}'")
        if match[1] in figures:
            raise StudyError(f"{match[1]} printed twice")
        figures[match[1]] = value
    absent = [name for name in required if name not in figures]
    if absent:
        raise StudyError(f"no {', '.join(absent)} in the figures")
    return figures


@dataclass
class Sample:
    seed: int
    thresholds: np.ndarray
    figures: dict


def read_sample(folder, number):
    """Thresholds and figures of signoff's sample number, whose seed must be the same number."""
    folder = Path(folder)
    paths = {name: folder / name for name in ("run.sp", "run.log", "post.log")}
    for name, path in paths.items():
        if not path.is_file():
            raise StudyError(f"sample {number}: no {name} in {folder}")
    seeds = SEED.findall(paths["run.sp"].read_text())
    if seeds != [str(number)]:
        raise StudyError(f"sample {number}: deck sets seed {seeds or 'none'}, expected {number}")
    try:
        thresholds = read_thresholds(paths["run.log"].read_text(errors="replace"), COUNT)
    except LinearityError as error:
        raise StudyError(f"sample {number}: {error}") from None
    try:
        figures = read_figures(paths["post.log"].read_text(errors="replace"),
                               ("lsb_mv", "missing_codes", "no_missing_codes"))
    except StudyError as error:
        raise StudyError(f"sample {number}: {paths['post.log']}: {error}") from None
    return Sample(number, thresholds, figures)


def read_nominal(folder):
    try:
        return read_thresholds((Path(folder) / "run.log").read_text(errors="replace"), COUNT)
    except (OSError, LinearityError) as error:
        raise StudyError(f"nominal run in {folder}: {error}") from None


def missing_codes(thresholds):
    """Missing codes of one sample as linearity.py counts them."""
    thresholds = np.asarray(thresholds, dtype=float)
    lsb = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    if not lsb > 0:
        raise StudyError(f"VT_{thresholds.size} does not lie above VT_1")
    dnl = np.diff(thresholds) / lsb - 1
    return int(np.sum(dnl[np.isfinite(dnl)] <= MISSING_DNL_LSB)) + int(np.sum(np.isnan(thresholds)))


def candidate_design(base, candidate):
    width, fingers = point.small_device(candidate.area_um2, L_UM)
    return point.variant(base, v_lo=candidate.v_lo, v_hi=candidate.v_hi,
                         **{"comparator.l_um": L_UM, "comparator.small_w_um": width,
                            "comparator.small_fingers": fingers})


def run_samples(config, out, jobs, samples):
    """signoff sim of the transfer bench at tt with its samples; returns CPU and wall seconds."""
    command = ["signoff", "sim", os.path.relpath(config, ROOT), "transfer", "--schematic", "--samples",
               str(samples), "--corner", CORNER, "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
    log = Path(out).with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    with log.open("w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"  signoff sim exited with {done.returncode} after {time.monotonic() - started:.0f} s, "
          f"{cpu:.0f} CPU-s (see {log})", flush=True)
    return cpu, time.monotonic() - started


def gain_deck(netlist, targets):
    """Comparators 1, 32 and 63 around their own targets, and a booster tied input to output."""
    lines = ["* comparator gain at the booster's switching point", f".include {Path(netlist).resolve()}",
             ".lib cornerMOShv.lib mos_tt", ".temp 27", "vdd vdd 0 3.3", "vin vin 0 0",
             "xboost vm vm vdd 0 tiq_booster"]
    for k in HAND_CODES:
        lines += [f"voffset{k} in{k} vin dc {targets[k - 1]:.6f}", f"xcomp{k} in{k} a{k} vdd 0 tiq_comp{k}"]
    outputs = " ".join(f"v(a{k})" for k in HAND_CODES)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "dc vin -0.06 0.06 0.1m", f"wrdata gain.txt v(vm) {outputs}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_at(sweep, output, level):
    """-dV(out)/dV(in) where out passes level, from the central difference of the sweep."""
    slope = -np.gradient(np.asarray(output, dtype=float), np.asarray(sweep, dtype=float))
    _, (low, high) = bank.crossing(sweep, -np.asarray(output, dtype=float), -level)
    inside = (np.asarray(sweep) >= low) & (np.asarray(sweep) <= high)
    return float(np.mean(slope[inside]))


def comparator_gains(folder, netlist, targets):
    sweep, table = bank.run_deck(gain_deck(netlist, targets), folder, "gain", 1 + len(HAND_CODES))
    booster_vm = float(table[0, 0])
    return booster_vm, {k: gain_at(sweep, table[:, i + 1], booster_vm) for i, k in enumerate(HAND_CODES)}


def booster_bound(kit, booster):
    """Upper bound on a booster's sigma(VM): both sensitivities lie between 0 and 1 and their sum is 1."""
    sigma_n = kit[("nmos", "delvto_mm")] / math.sqrt(booster["wn_um"] * booster["ln_um"])
    sigma_p = kit[("pmos", "delvto_mm")] / math.sqrt(booster["wp_um"] * booster["lp_um"])
    return max(sigma_n, sigma_p)


def read_current(folder, v_lo, v_hi):
    """i6_ma of one supply run, after checking that the deck swept the candidate's own range."""
    folder = Path(folder)
    try:
        deck, log = (folder / "run.sp").read_text(), (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise StudyError(f"supply run in {folder}: {error}") from None
    swept = re.findall(r"^\.param\s+v_lo=(\S+)\s+v_hi=(\S+)", deck, re.M)
    if len(swept) != 1 or not np.allclose([float(value) for value in swept[0]], [v_lo, v_hi], atol=1e-6):
        raise StudyError(f"supply run in {folder} swept {swept or 'no range'}, expected {v_lo} V to {v_hi} V")
    found = re.findall(r"^i6_ma\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise StudyError(f"supply run in {folder} printed i6_ma {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"supply run in {folder}: unparsed i6_ma {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise StudyError(f"supply run in {folder}: i6_ma {value} is not a positive number")
    return value


def corner_runs(candidate, out, corners, jobs):
    """Nominal transfer and supply figures of a prepared candidate at each corner, on its own range."""
    folder = out / candidate.name
    views = folder / "views"

    # Copy the supply deck beside the candidate's design.inc, because the committed one holds the committed range
    bench = folder / "supply_bench"
    bench.mkdir(exist_ok=True)
    (bench / "supply.sp").write_text((ROOT / point.BENCHES["supply"][0]).read_text())
    (bench / "design.inc").write_text((views / "design.inc").read_text())
    config = folder / "corners.toml"
    config.write_text(point.configuration(views, ("transfer",)) + f'\n[[bench]]\nname = "supply"\n'
                      f'deck = "{os.path.relpath(bench / "supply.sp", ROOT)}"\n')
    run = folder / "sim" / "corners"
    command = ["signoff", "sim", os.path.relpath(config, ROOT), "transfer", "supply", "--schematic", "--samples", "0",
               "--corner", ",".join(corners), "-j", str(jobs), "--out", os.path.relpath(run, ROOT)]
    with run.with_suffix(".log").open("w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = {}
    for corner in corners:
        where = run / "spec" / "transfer" / corner / "post.log"
        try:
            figures = read_figures(where.read_text(errors="replace"), LINEARITY)
        except (OSError, StudyError) as error:
            raise StudyError(f"transfer at {corner} ({where}): {error}") from None
        found[corner] = {name: figures[name] for name in LINEARITY}
        found[corner]["i6_ma"] = read_current(run / "spec" / "supply" / corner, candidate.v_lo, candidate.v_hi)
    return found


def study(candidate, base, out, jobs, simulate=True):
    folder = out / candidate.name
    design = candidate_design(base, candidate)
    config = point.prepare(design, folder, out, jobs=jobs, benches=("transfer",))
    sizing = bank.read_sizing(folder / "sizing.csv")
    run = folder / "sim" / f"transfer_{CORNER}_mc{SAMPLES}"
    timing = folder / "sim_time.toml"
    if not simulate and not timing.is_file():
        raise StudyError(f"no earlier sample run in {run} to reuse")
    if simulate:
        print(f"{candidate.name}: signoff sim with {SAMPLES} samples on {jobs} cores", flush=True)
        cpu, wall = run_samples(config, run, jobs, SAMPLES)
        timing.write_text(f"cpu_s = {cpu:.1f}\nwall_s = {wall:.1f}\n")
    spent = tomllib.loads(timing.read_text())

    # Read every sample, and check the post script's missing-code count against the thresholds
    samples = [read_sample(run / "spec" / "transfer" / f"{CORNER}_sample_{number}", number)
               for number in range(1, SAMPLES + 1)]
    for sample in samples:
        counted = missing_codes(sample.thresholds)
        if counted != sample.figures["missing_codes"]:
            raise StudyError(f"sample {sample.seed}: linearity.py counts {sample.figures['missing_codes']:g} "
                             f"missing codes, the thresholds give {counted}")
    nominal = read_nominal(run / "spec" / "transfer" / CORNER)
    seeds = [sample.seed for sample in samples]
    thresholds = np.array([sample.thresholds for sample in samples])
    lsb_mv = float(np.mean([sample.figures["lsb_mv"] for sample in samples]))

    fraction = fraction_free(int(sample.figures["no_missing_codes"]) for sample in samples)
    sigma = sigma_by_code(thresholds)
    dnl = dnl_matrix(thresholds)
    (dnl_low, dnl_high) = worst_dnl(dnl, seeds)
    dnl_sigma, dnl_rms = dnl_spread(dnl)
    _, (dnl_sigma_max, dnl_sigma_code) = extremes(dnl_sigma)

    # Hand estimate at every code from the sizing table and the fit at L_c
    fit = tomllib.loads((out / f"fit_l{round(L_UM * 1000)}" / "hv_fit.toml").read_text())
    kit = kit_mismatch(Path(os.environ.get("PDK_ROOT", "")) / MISMATCH_LIB)
    wn = np.array([row.wn_um for row in sizing.rows])
    wp = np.array([row.wp_um for row in sizing.rows])
    vdd = design["vdd"]
    hand_vt, dvtn, dvtp = pelgrom(sizing.targets, wn, wp, L_UM, vdd, fit["vtn"], fit["vtp"], kit)
    hand_all, _, _ = pelgrom(sizing.targets, wn, wp, L_UM, vdd, fit["vtn"], fit["vtp"], kit, beta=True)
    booster_vm, gains = comparator_gains(folder / "gain", folder / "views" / "tiq_bank.spice", sizing.targets)
    bound = booster_bound(kit, design["booster"])

    with (folder / "sigma.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("k", "target_v", "wn_um", "wp_um", "nominal_vt_v", "mean_vt_v", "sigma_mv",
                         "hand_vt_mv", "hand_all_mv", "dvm_dvtn", "dvm_dvtp", "dnl_mean_lsb", "dnl_sigma_lsb"))
        for index in range(COUNT):
            code = index < COUNT - 1
            writer.writerow((index + 1, f"{sizing.targets[index]:.6f}", f"{wn[index]:.3f}", f"{wp[index]:.3f}",
                             f"{nominal[index]:.6f}", f"{thresholds[:, index].mean():.6f}",
                             f"{sigma[index] * 1e3:.4f}", f"{hand_vt[index] * 1e3:.4f}",
                             f"{hand_all[index] * 1e3:.4f}", f"{dvtn[index]:.4f}", f"{dvtp[index]:.4f}",
                             f"{dnl[:, index].mean():.4f}" if code else "",
                             f"{dnl_sigma[index]:.4f}" if code else ""))
    with (folder / "samples.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("sample", "seed", "lsb_mv", "missing_codes", "no_missing_codes", "dnl_min_lsb",
                         "dnl_min_code", "dnl_max_lsb", "dnl_max_code"))
        for sample, row in zip(samples, dnl):
            (low, low_code), (high, high_code) = extremes(row)
            writer.writerow((sample.seed, sample.seed, f"{sample.figures['lsb_mv']:.4f}",
                             int(sample.figures["missing_codes"]), int(sample.figures["no_missing_codes"]),
                             f"{low:.4f}", low_code, f"{high:.4f}", high_code))

    (sigma_low, sigma_low_k), (sigma_high, sigma_high_k) = extremes(sigma)
    result = {
        "candidate": candidate.name, "area_um2": candidate.area_um2, "v_lo": candidate.v_lo,
        "v_hi": candidate.v_hi, "small_w_um": design["comparator"]["small_w_um"],
        "small_fingers": design["comparator"]["small_fingers"], "lsb_mv": lsb_mv,
        "free": int(round(fraction * SAMPLES)), "fraction": fraction,
        "failed_seeds": " ".join(str(sample.seed) for sample in samples if not sample.figures["no_missing_codes"]),
        "sigma_min_mv": sigma_low * 1e3, "sigma_min_k": sigma_low_k,
        "sigma_max_mv": sigma_high * 1e3, "sigma_max_k": sigma_high_k,
        "sigma_max_lsb": sigma_high * 1e3 / lsb_mv, "sigma_rms_mv": rms(sigma) * 1e3,
        "hand_vt_rms_mv": rms(hand_vt) * 1e3, "hand_all_rms_mv": rms(hand_all) * 1e3,
        "dnl_min": dnl_low[0], "dnl_min_seed": dnl_low[1], "dnl_min_code": dnl_low[2],
        "dnl_max": dnl_high[0], "dnl_max_seed": dnl_high[1], "dnl_max_code": dnl_high[2],
        "dnl_sigma_rms": dnl_rms, "dnl_sigma_max": dnl_sigma_max, "dnl_sigma_code": dnl_sigma_code,
        "room": room(dnl_rms), "predicted": predicted_fraction(dnl.mean(axis=0), dnl_sigma),
        "booster_vm_v": booster_vm, "booster_sigma_mv": bound * 1e3,
        "cpu_s": spent["cpu_s"], "wall_s": spent["wall_s"],
    }
    for k in HAND_CODES:
        result[f"sim_k{k}_mv"] = sigma[k - 1] * 1e3
        result[f"hand_vt_k{k}_mv"] = hand_vt[k - 1] * 1e3
        result[f"hand_all_k{k}_mv"] = hand_all[k - 1] * 1e3
        result[f"dvtn_k{k}"] = float(dvtn[k - 1])
        result[f"dvtp_k{k}"] = float(dvtp[k - 1])
        result[f"gain_k{k}"] = gains[k]
        result[f"booster_k{k}_mv"] = bound * 1e3 / gains[k]
    return result


def report(result):
    print(f"{result['candidate']}: {result['free']} of {SAMPLES} free of missing codes "
          f"(failing seeds: {result['failed_seeds'] or 'none'}), LSB {result['lsb_mv']:.3f} mV", flush=True)
    print(f"  sigma(VT) RMS {result['sigma_rms_mv']:.3f} mV, Pelgrom {result['hand_vt_rms_mv']:.3f} mV "
          f"(with beta {result['hand_all_rms_mv']:.3f} mV)", flush=True)
    print(f"  sigma(VT) {result['sigma_min_mv']:.3f} mV (k {result['sigma_min_k']}) to "
          f"{result['sigma_max_mv']:.3f} mV (k {result['sigma_max_k']}); DNL {result['dnl_min']:+.3f} LSB "
          f"(seed {result['dnl_min_seed']}, code {result['dnl_min_code']}) to {result['dnl_max']:+.3f} LSB "
          f"(seed {result['dnl_max_seed']}, code {result['dnl_max_code']})", flush=True)
    print(f"  sigma(DNL) {result['dnl_sigma_rms']:.3f} LSB RMS, {result['dnl_sigma_max']:.3f} LSB at code "
          f"{result['dnl_sigma_code']}; room {result['room']:.2f} sigma, predicted share {result['predicted']:.3f}; "
          f"{result['cpu_s']:.0f} CPU-s", flush=True)
    for k in HAND_CODES:
        print(f"  k {k}: simulated {result[f'sim_k{k}_mv']:.3f} mV, Pelgrom {result[f'hand_vt_k{k}_mv']:.3f} mV "
              f"(with beta {result[f'hand_all_k{k}_mv']:.3f} mV), comparator gain {result[f'gain_k{k}']:.1f}",
              flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Missing codes and threshold spread of the bank under mismatch.")
    parser.add_argument("--design", default="data/design_point.toml", help="design point the candidates start from")
    parser.add_argument("--out", default="build/mismatch", help="run folder, one subfolder per candidate")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at a time")
    parser.add_argument("--only", help="comma-separated candidate names, all when absent")
    parser.add_argument("--reuse", action="store_true", help="read the samples of an earlier run without simulating")
    parser.add_argument("--corners", metavar="CORNERS",
                        help="only run the nominal transfer and supply benches of each prepared candidate at these "
                             "corners, with commas")
    arguments = parser.parse_args(argv)

    out = (ROOT / arguments.out).resolve()
    base = generator.read_design(ROOT / arguments.design)
    names = {candidate.name: candidate for candidate in CANDIDATES}
    chosen = CANDIDATES
    if arguments.only:
        unknown = [name for name in arguments.only.split(",") if name not in names]
        if unknown:
            parser.error(f"unknown candidates {', '.join(unknown)}; known: {', '.join(names)}")
        chosen = [names[name] for name in arguments.only.split(",")]

    if arguments.corners:
        corners = arguments.corners.split(",")
        unknown = [corner for corner in corners if corner not in point.CORNERS]
        if unknown:
            parser.error(f"unknown corners {', '.join(unknown)}; known: {', '.join(point.CORNERS)}")
        rows, failed = [], 0
        for candidate in chosen:
            try:
                found = corner_runs(candidate, out, corners, arguments.jobs)
            except StudyError as error:
                print(f"{candidate.name}: failed: {error}", flush=True)
                failed += 1
                continue
            for corner, figures in found.items():
                print(f"{candidate.name} {corner}: " + ", ".join(f"{name} {value:+.3f}" if "nl" in name
                                                                 else f"{name} {value:.3f}"
                                                                 for name, value in figures.items()), flush=True)
                rows.append([candidate.name, corner] + [f"{value:.4f}" for value in figures.values()])
        with (out / "corners.csv").open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["candidate", "corner", *LINEARITY, "i6_ma"])
            writer.writerows(rows)
        return 1 if failed else 0

    room_min = required_room()
    print(f"rule: at least {FRACTION_MIN:g} of {SAMPLES} samples free, and {-MISSING_DNL_LSB:g} LSB at least "
          f"{room_min:.2f} RMS sigmas of DNL (sigma at most {-MISSING_DNL_LSB / room_min:.3f} LSB)", flush=True)
    results, failed = [], []
    for candidate in chosen:
        try:
            result = study(candidate, base, out, arguments.jobs, simulate=not arguments.reuse)
        except (StudyError, point.PointError, generator.GeneratorError, bank.SizingError,
                bank.SimulationError, bank.MeasureError, OSError) as error:
            print(f"{candidate.name}: failed: {error}", flush=True)
            failed.append(candidate)
            continue
        report(result)
        results.append(result)

    if results:
        path = out / ("summary.csv" if not arguments.only else "summary_only.csv")
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(results[0]))
            writer.writeheader()
            for result in results:
                writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                                 for key, value in result.items()})
        print(f"wrote {path}", flush=True)

    # Apply the rule to the study range alone; a failed candidate leaves the pick undecided
    study_range = [result for result in results if (result["v_lo"], result["v_hi"]) == (1.10, 1.80)]
    chosen_result = pick(study_range, room_min)
    if any((candidate.v_lo, candidate.v_hi) == (1.10, 1.80) for candidate in failed):
        print("pick undecided: a candidate of the study range failed", flush=True)
    elif chosen_result:
        print(f"pick: {chosen_result['candidate']}", flush=True)
    else:
        print("pick: no candidate of the study range meets the rule", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
