#!/usr/bin/env python3
# Booster count and size study

import argparse
import hashlib
import math
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import bank  # noqa: E402
import generator  # noqa: E402
import point  # noqa: E402
from post.linearity import LinearityError, linearity  # noqa: E402

WORKERS = 2
PROBES = (1, 32, 63)
CORNERS = point.CORNERS
STEP_CORNER = "ss_hot"
SUPPLY_CORNERS = ("tt", "ff_cold")

# Corners of the sign-off names, as the probe deck sets them
PROBE_CORNERS = dict(zip(CORNERS, bank.SIGNOFF))

# The committed point, held here so that the variants differ from it in the booster alone
POINT = {
    "v_lo": 1.00, "v_hi": 1.90,
    "comparator.l_um": 1.5, "comparator.small_w_um": 3.0, "comparator.small_fingers": 2,
    "comparator.finger_max_um": 1.85,
    "selector.s1_wn_um": 2.0, "selector.s1_wp_um": 2.0, "selector.s1_fingers": 1, "selector.s1_l_um": 0.45,
    "selector.s2_w_um": 1.0, "selector.s2_l_um": 0.45,
}

COARSE = (0.5, 2.8, 5e-3)
FINE_HALF_WIDTH = 3.5e-3
FINE_STEP = 10e-6

# Half width of the window in which the comparator's gain is fitted, ten fine steps either side
GAIN_HALF_WIDTH = 100e-6
GAIN_MIN_POINTS = 5

# Largest wander of a self-biased node over a sweep that does not touch it
FLAT_V = 1e-6

# Rule
KEEP_LIMIT_LSB = 0.40
CURRENT_LIMIT_MA = 12.0

# Step times closer than the step bench's largest time step (100 ps) count as equal
STEP_TOLERANCE_NS = 0.1

TRANSFER_FIGURES = ("inl6_max_lsb", "inl6_min_lsb", "dnl6_max_lsb", "dnl6_min_lsb", "lsb_mv")
THRESHOLDS = tuple(f"vt{k}" for k in range(1, bank.COUNT + 1))
STEP_FIGURES = ("t_fs_up_ns", "t_fs_down_ns", "t_valid_ns")
SUPPLY_FIGURES = ("i6_ma",)


class ReadingError(ValueError):
    pass


@dataclass(frozen=True)
class Variant:
    count: int
    wn_um: float
    ln_um: float
    wp_um: float
    lp_um: float

    @property
    def name(self):
        return f"b{self.count}_n{self.wn_um:g}".replace(".", "p")

    @property
    def gate_area_um2(self):
        return self.count * (self.wn_um * self.ln_um + self.wp_um * self.lp_um)

    @property
    def label(self):
        return f"{self.count} x (n {self.wn_um:g}/{self.ln_um:g}, p {self.wp_um:g}/{self.lp_um:g} um)"


VARIANTS = (
    Variant(3, 0.5, 0.45, 0.7, 0.4),
    Variant(5, 0.5, 0.45, 0.7, 0.4),
    Variant(3, 1.0, 0.45, 1.48, 0.40),
    Variant(5, 1.0, 0.45, 1.48, 0.40),
)


def variant_design(base, variant):
    changes = dict(POINT)
    changes.update({"booster.count": variant.count, "booster.wn_um": variant.wn_um, "booster.ln_um": variant.ln_um,
                    "booster.wp_um": variant.wp_um, "booster.lp_um": variant.lp_um})
    return point.variant(base, **changes)


# Readings of the probe deck

def level(values, what, tolerance=FLAT_V):
    """The one level of a node that the sweep must not move."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ReadingError(f"{what}: no samples")
    if not np.all(np.isfinite(values)):
        raise ReadingError(f"{what}: sample that is not finite")
    spread = float(values.max() - values.min())
    if spread > tolerance:
        raise ReadingError(f"{what} moves by {spread * 1e6:.3f} uV over the sweep, more than {tolerance * 1e6:g} uV")
    return float(np.median(values))


def gain(gate, output, at, half_width=GAIN_HALF_WIDTH, min_points=GAIN_MIN_POINTS):
    """Slope d(output)/d(gate) of a least-squares line through the samples within half_width of gate = at."""
    gate = np.asarray(gate, dtype=float)
    output = np.asarray(output, dtype=float)
    if gate.ndim != 1 or gate.shape != output.shape:
        raise ReadingError("gate and output must be equal vectors")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(output)) and math.isfinite(at)):
        raise ReadingError("sample that is not finite")
    if gate.size == 0 or not gate.min() <= at <= gate.max():
        raise ReadingError(f"gain point {at:.6f} V lies outside the sweep")
    near = np.abs(gate - at) <= half_width
    if np.count_nonzero(near) < min_points:
        raise ReadingError(f"{np.count_nonzero(near)} samples within {half_width * 1e6:g} uV of {at:.6f} V, "
                           f"need {min_points}")
    slope = float(np.polyfit(gate[near], output[near], 1)[0])
    if not slope < 0:
        raise ReadingError(f"the comparator does not invert at {at:.6f} V (gain {slope:+.3f})")
    return slope


def shift_estimate(vm_booster, vm_comparator, comparator_gain):
    """Chain threshold less the comparator's own, (VM_B - VM_k)/A_k, in volts."""
    for value in (vm_booster, vm_comparator, comparator_gain):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadingError(f"shift estimate needs finite numbers, got {value!r}")
    if not comparator_gain < 0:
        raise ReadingError(f"an inverting gain must be negative, got {comparator_gain:+.3f}")
    return (vm_booster - vm_comparator) / comparator_gain


@dataclass
class Probe:
    k: int
    vt: float
    vm: float
    gain: float
    output_at_vt: float
    vm_booster: float

    @property
    def estimate(self):
        return shift_estimate(self.vm_booster, self.vm, self.gain)

    @property
    def simulated(self):
        return self.vt - self.vm


def bow(shifts, lsb, probes=PROBES):
    """Part of a shift that the endpoint fit leaves at the middle probe, in LSB.

    shifts maps k to a shift in volts at the three probes; the fit runs through the outer two."""
    if tuple(sorted(shifts)) != tuple(probes) or len(probes) != 3:
        raise ReadingError(f"bow needs shifts at k = {', '.join(map(str, probes))}, got {sorted(shifts)}")
    values = [shifts[k] for k in probes]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or not math.isfinite(lsb):
        raise ReadingError("bow needs finite shifts and LSB")
    if not lsb > 0:
        raise ReadingError(f"LSB must be positive, got {lsb:g}")
    first, middle, last = probes
    line = values[0] + (values[2] - values[0]) * (middle - first) / (last - first)
    return (values[1] - line) / lsb


def inl_bow(thresholds, reference):
    """INL of thresholds less the INL of the reference thresholds, at the slice where it is largest.

    Both take the endpoint fit of their own run, so the sizing residual at the reference cancels.
    Returns (value in LSB, k), the first slice on a tie."""
    try:
        difference = linearity(thresholds, bank.COUNT).inl - linearity(reference, bank.COUNT).inl
    except LinearityError as error:
        raise ReadingError(f"INL bow: {error}") from None
    position = int(np.argmax(np.abs(difference)))
    return float(difference[position]), position + 1


def worst(values):
    """(key, value) of the greatest magnitude, the first key on a tie."""
    items = list(values.items())
    if not items:
        raise ReadingError("no values to pick the worst of")
    for key, value in items:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReadingError(f"{key}: value that is not a finite number ({value!r})")
    return max(items, key=lambda item: abs(item[1]))


def require(figures, names, where):
    """The named figures of one run, each a finite number."""
    found = {}
    for name in names:
        value = figures.get(name)
        if value is None:
            raise ReadingError(f"{where}: no figure {name}")
        if not math.isfinite(value):
            raise ReadingError(f"{where}: {name} is not a finite number")
        found[name] = value
    return found


def probe_deck(netlist, corner, offsets, sweep, data_file):
    """Slices k of PROBES in their active mode, each comparator and the booster tied input to output."""
    lines = bank.deck_header("booster offset probes", netlist, corner, zip(PROBES, offsets),
                             beside=lambda k: [f"xself{k} m{k} m{k} vdd 0 tiq_comp{k}"])
    lines.append("xselfb mb mb vdd 0 tiq_booster")
    return "\n".join(lines + bank.sweep_control(sweep, data_file, probe_vectors())) + "\n"


def probe_vectors():
    vectors = []
    for k in PROBES:
        vectors += [f"v(t{k})", f"v(xslice{k}.g)", f"v(xslice{k}.a)", f"v(m{k})"]
    return vectors + ["v(mb)"]


def read_probes(sweep, data, centres, vdd):
    """Probe readings from a fine sweep whose slice k sits at centres[k] plus the sweep."""
    columns = len(probe_vectors())
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] != np.asarray(sweep).size:
        raise ReadingError(f"probe data must hold {columns} vectors over the sweep")
    vm_booster = level(data[:, -1], "VM of the booster")
    probes = []
    for index, k in enumerate(PROBES):
        output, gate, inner, selfbiased = (data[:, 4 * index + column] for column in range(4))
        try:
            offset, _ = bank.crossing(sweep, output, vdd / 2)
        except bank.MeasureError as error:
            raise ReadingError(f"k = {k}: {error}") from None
        vt = centres[index] + offset
        gate_at_vt = float(np.interp(offset, sweep, gate))
        try:
            slope = gain(gate, inner, gate_at_vt)
        except ReadingError as error:
            raise ReadingError(f"k = {k}: {error}") from None
        probes.append(Probe(k, vt, level(selfbiased, f"VM_{k}"), slope, float(np.interp(offset, sweep, inner)),
                            vm_booster))
    return probes


def measure_probes(netlist, corner, folder):
    """VT, VM and gain of the probe slices and VM of the booster at one corner."""
    folder = bank.prepare_folder(folder)
    shutil.copyfile(netlist, folder / "tiq_bank.spice")
    columns = len(probe_vectors())

    # Bracket each transition on the coarse grid
    sweep, data = bank.run_deck(probe_deck("tiq_bank.spice", corner, [0.0] * len(PROBES), COARSE, "coarse.txt"),
                                folder, "coarse", columns)
    centres = []
    for index, k in enumerate(PROBES):
        try:
            _, (low, high) = bank.crossing(sweep, data[:, 4 * index], corner.vdd / 2)
        except bank.MeasureError as error:
            raise ReadingError(f"{corner.name} k = {k} coarse sweep: {error}") from None
        centres.append(0.5 * (low + high))

    # Read each slice in its own window around the bracket
    sweep, data = bank.run_deck(
        probe_deck("tiq_bank.spice", corner, centres, (-FINE_HALF_WIDTH, FINE_HALF_WIDTH, FINE_STEP), "fine.txt"),
        folder, "fine", columns)
    return read_probes(sweep, data, centres, corner.vdd)


# Rule

@dataclass
class Summary:
    variant: Variant
    inl: float
    inl_corner: str
    dnl: float
    dnl_corner: str
    bow: float
    bow_corner: str
    t_valid_ns: float
    i6_worst_ma: float
    inl_bow: float = float("nan")
    inl_bow_corner: str = ""

    def kept(self):
        return (abs(self.inl) <= KEEP_LIMIT_LSB and abs(self.dnl) <= KEEP_LIMIT_LSB
                and self.i6_worst_ma <= CURRENT_LIMIT_MA and math.isfinite(self.t_valid_ns))


def pick(summaries):
    """Fewest and smallest boosters among the kept variants within STEP_TOLERANCE_NS of the fastest kept one."""
    kept = [summary for summary in summaries if summary.kept()]
    if not kept:
        return None
    fastest = min(summary.t_valid_ns for summary in kept)
    near = [summary for summary in kept if summary.t_valid_ns <= fastest + STEP_TOLERANCE_NS]
    return min(near, key=lambda summary: (summary.variant.count, summary.variant.gate_area_um2,
                                          abs(summary.inl), summary.variant.name))


# Study

def prepare(variants, base, out, fits, ketiq, reuse):
    configs, failed = {}, {}
    for variant in variants:
        folder = out / variant.name
        design = variant_design(base, variant)
        text = generator.design_text(design, f"Candidate design point {variant.name}")

        # point.prepare keeps any sizing table it finds, so clear a folder unless its design point is this one
        same = reuse and (folder / "sizing.csv").is_file() and (folder / "design_point.toml").is_file() \
            and (folder / "design_point.toml").read_text() == text
        if same:
            print(f"{variant.name}: keeps its sizing table", flush=True)
            shutil.rmtree(folder / "sim", ignore_errors=True)
            shutil.rmtree(folder / "probe", ignore_errors=True)
        else:
            shutil.rmtree(folder, ignore_errors=True)
        started = time.monotonic()
        try:
            configs[variant] = point.prepare(design, folder, fits, jobs=WORKERS, ketiq=ketiq,
                                             benches=("transfer", "supply", "step"))
        except (generator.GeneratorError, point.PointError) as error:
            failed[variant] = str(error)
            print(f"{variant.name}: FAILED: {error}", flush=True)
            continue
        rows = bank.read_sizing(folder / "sizing.csv").rows
        residual = max(abs(row.residual_mv) for row in rows)
        print(f"{variant.name}: prepared in {time.monotonic() - started:.0f} s, worst sizing residual "
              f"{residual:.3f} mV", flush=True)
    return configs, failed


def jobs_of(variant, config):
    folder = config.parent
    netlist = folder / "views" / "tiq_bank.spice"
    jobs = [(variant, "probe", corner, lambda corner=corner: measure_probes(netlist, PROBE_CORNERS[corner],
                                                                           folder / "probe" / corner))
            for corner in CORNERS]
    jobs += [(variant, "transfer", corner, lambda corner=corner: simulate(config, "transfer", corner, TRANSFER_FIGURES))
             for corner in CORNERS]
    jobs += [(variant, "supply", corner, lambda corner=corner: simulate(config, "supply", corner, SUPPLY_FIGURES))
             for corner in SUPPLY_CORNERS]
    jobs.append((variant, "step", STEP_CORNER, lambda: simulate(config, "step", STEP_CORNER, STEP_FIGURES)))
    return jobs


def simulate(config, bench, corner, names):
    figures, out = point.simulate(config, bench, corner)
    found = require(figures, names, f"{bench} at {corner} ({out})")
    if bench == "transfer":
        found.update(require(figures, THRESHOLDS, f"{bench} at {corner} ({out})"))
    return found


def run_jobs(jobs):
    """Run (variant, bench, corner, call) jobs on WORKERS threads; each result or its error by key."""
    def one(job):
        variant, bench, corner, call = job
        started = time.monotonic()
        try:
            result = call()
        except (ReadingError, point.PointError, bank.SimulationError, bank.MeasureError, bank.NetlistError) as error:
            print(f"{variant.name} {bench} {corner}: FAILED: {error}", flush=True)
            return error
        print(f"{variant.name} {bench} {corner}: done in {time.monotonic() - started:.0f} s", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, jobs))
    return {(variant, bench, corner): result for (variant, bench, corner, _), result in zip(jobs, results)}


def tabulate(variant, results):
    """Rows of the probe, linearity and speed tables of one variant, and its summary."""
    errors = [f"{bench} {corner}: {result}" for (owner, bench, corner), result in results.items()
              if owner == variant and isinstance(result, Exception)]
    if errors:
        raise ReadingError("; ".join(errors))

    # Shift at each probe and corner, and its bow against tt after the endpoint fit
    probes = {corner: {probe.k: probe for probe in results[(variant, "probe", corner)]} for corner in CORNERS}
    probe_rows, bows = [], {}
    for corner in CORNERS:
        readings = probes[corner]
        lsb = (readings[PROBES[-1]].vt - readings[PROBES[0]].vt) / (PROBES[-1] - PROBES[0])
        change = {k: readings[k].simulated - probes["tt"][k].simulated for k in PROBES}
        estimated = {k: readings[k].estimate - probes["tt"][k].estimate for k in PROBES}
        bows[corner] = bow(change, lsb)
        transfer = results[(variant, "transfer", corner)]
        for k in PROBES:
            probe = readings[k]
            vt_transfer = transfer[f"vt{k}"]
            probe_rows.append(
                f"{variant.name},{corner},{k},{probe.vt:.6f},{probe.vm:.6f},{probe.vm_booster:.6f},{probe.gain:.3f},"
                f"{probe.output_at_vt:.6f},{probe.estimate * 1e3:.4f},{probe.simulated * 1e3:.4f},"
                f"{change[k] / lsb:.4f},{(vt_transfer - probe.vt) * 1e3:.4f},{lsb * 1e3:.4f},"
                f"{bows[corner]:.4f},{bow(estimated, lsb):.4f}")

    # Linearity and its bow against tt, step and current
    transfer_rows, inl_bows = [], {}
    thresholds = {corner: [results[(variant, "transfer", corner)][name] for name in THRESHOLDS] for corner in CORNERS}
    for corner in CORNERS:
        figures = results[(variant, "transfer", corner)]
        inl_bows[corner] = inl_bow(thresholds[corner], thresholds["tt"])
        transfer_rows.append(f"{variant.name},{corner}," + ",".join(f"{figures[name]:.4f}" for name in TRANSFER_FIGURES)
                             + f",{inl_bows[corner][0]:.4f},{inl_bows[corner][1]}")
    inl_bow_worst = worst({corner: value for corner, (value, _) in inl_bows.items()})
    inl = worst({corner: worst({"max": results[(variant, "transfer", corner)]["inl6_max_lsb"],
                                "min": results[(variant, "transfer", corner)]["inl6_min_lsb"]})[1]
                 for corner in CORNERS})
    dnl = worst({corner: worst({"max": results[(variant, "transfer", corner)]["dnl6_max_lsb"],
                                "min": results[(variant, "transfer", corner)]["dnl6_min_lsb"]})[1]
                 for corner in CORNERS})
    bow_worst = worst(bows)
    step = results[(variant, "step", STEP_CORNER)]
    currents = {corner: results[(variant, "supply", corner)]["i6_ma"] for corner in SUPPLY_CORNERS}
    summary = Summary(variant, inl[1], inl[0], dnl[1], dnl[0], bow_worst[1], bow_worst[0],
                      step["t_valid_ns"], max(currents.values()), inl_bow_worst[1], inl_bow_worst[0])
    summary_row = (f"{variant.name},{variant.count},{variant.wn_um:g},{variant.ln_um:g},{variant.wp_um:g},"
                   f"{variant.lp_um:g},{variant.gate_area_um2:.4f},{inl[1]:.4f},{inl[0]},{dnl[1]:.4f},{dnl[0]},"
                   f"{bow_worst[1]:.4f},{bow_worst[0]},{inl_bow_worst[1]:.4f},{inl_bow_worst[0]},"
                   f"{inl_bows[inl_bow_worst[0]][1]},{step['t_fs_up_ns']:.4f},{step['t_fs_down_ns']:.4f},"
                   f"{step['t_valid_ns']:.4f},{currents['tt']:.4f},{currents['ff_cold']:.4f},"
                   f"{'yes' if summary.kept() else 'no'}")
    return probe_rows, transfer_rows, summary_row, summary


PROBE_HEADER = ("variant,corner,k,vt_v,vm_v,vm_booster_v,gain,output_at_vt_v,estimate_mv,simulated_mv,"
                "change_lsb,transfer_less_probe_mv,lsb_mv,bow_lsb,bow_estimate_lsb")
TRANSFER_HEADER = "variant,corner," + ",".join(TRANSFER_FIGURES) + ",inl_bow_lsb,inl_bow_k"
SUMMARY_HEADER = ("variant,count,wn_um,ln_um,wp_um,lp_um,gate_area_um2,worst_inl,worst_inl_corner,worst_dnl,"
                  "worst_dnl_corner,worst_bow,worst_bow_corner,worst_inl_bow,worst_inl_bow_corner,worst_inl_bow_k,"
                  "t_fs_up_ns,t_fs_down_ns,t_valid_ns,i6_tt_ma,i6_ff_cold_ma,kept")


def check_posts():
    """Stop before any run when the step bench's post script or its python3 packages are missing."""
    if not (generator.ROOT / "bench" / "post" / "settle.py").is_file():
        raise ReadingError("bench/post/settle.py is missing, so the step runs would give no figures")

    # signoff runs each post with the python3 on PATH, which must import numpy and spicelib
    result = subprocess.run(["python3", "-c", "import numpy, spicelib"], cwd=generator.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ReadingError("the python3 on PATH cannot import numpy and spicelib, which the post scripts need "
                           "(put the project's virtual environment first on PATH)")


def record_posts(path):
    """Note the post scripts that made the figures, since their text may change between runs."""
    lines = []
    for name in ("linearity.py", "settle.py"):
        digest = hashlib.sha256((generator.ROOT / "bench" / "post" / name).read_bytes()).hexdigest()
        lines.append(f"{digest}  bench/post/{name}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_study(arguments):
    started = time.monotonic()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    base = generator.read_design(arguments.design)
    ketiq = generator.snapshot(out)
    variants = VARIANTS
    if arguments.only:
        names = arguments.only.split(",")
        unknown = sorted(set(names) - {variant.name for variant in VARIANTS})
        if unknown:
            raise SystemExit(f"booster_study: unknown variants {unknown}")
        variants = tuple(variant for variant in VARIANTS if variant.name in names)

    # Size and generate each variant, one at a time on two jobs
    check_posts()
    record_posts(out / "posts.sha256")
    configs, failed = prepare(variants, base, out, out / "fits", ketiq, arguments.reuse_sizing)

    # Run every probe and bench through one pool
    jobs = [job for variant in variants if variant in configs for job in jobs_of(variant, configs[variant])]
    print(f"{len(jobs)} runs on {WORKERS} workers", flush=True)
    results = run_jobs(jobs)

    # Tabulate each variant
    probe_rows, transfer_rows, summary_rows, summaries = [PROBE_HEADER], [TRANSFER_HEADER], [SUMMARY_HEADER], []
    for variant in variants:
        if variant in failed:
            continue
        try:
            rows = tabulate(variant, results)
        except ReadingError as error:
            failed[variant] = str(error)
            print(f"{variant.name}: FAILED: {error}", flush=True)
            continue
        probe_rows += rows[0]
        transfer_rows += rows[1]
        summary_rows.append(rows[2])
        summaries.append(rows[3])
        summary = rows[3]
        print(f"{variant.name}: worst INL {summary.inl:+.3f} LSB ({summary.inl_corner}), worst DNL "
              f"{summary.dnl:+.3f} LSB ({summary.dnl_corner}), shift bow {summary.bow:+.4f} LSB "
              f"({summary.bow_corner}), INL bow {summary.inl_bow:+.3f} LSB ({summary.inl_bow_corner}), "
              f"t_valid {summary.t_valid_ns:.2f} ns at {STEP_CORNER}, i6 {summary.i6_worst_ma:.2f} mA, "
              f"kept {'yes' if summary.kept() else 'no'}", flush=True)
    for name, rows in (("probes.csv", probe_rows), ("transfer.csv", transfer_rows), ("summary.csv", summary_rows)):
        (out / name).write_text("\n".join(rows) + "\n")
    print(f"wrote probes.csv, transfer.csv and summary.csv in {out}", flush=True)

    # Draw the shifts and the INL per corner
    if summaries:
        import plot_booster
        plot_booster.plot(out, out / "booster.png")
        print(f"wrote {out / 'booster.png'}", flush=True)

    # Apply the rule
    (out / "chosen.txt").unlink(missing_ok=True)
    for variant, reason in failed.items():
        print(f"failed variant {variant.name}: {reason}", flush=True)
    if failed:
        print("undecided: a failed variant could rank ahead of any pick", flush=True)
        return 1
    chosen = pick(summaries)
    if chosen is None:
        print(f"no variant keeps worst |INL| and |DNL| within {KEEP_LIMIT_LSB} LSB and i6 within "
              f"{CURRENT_LIMIT_MA:g} mA", flush=True)
        return 1
    (out / "chosen.txt").write_text(chosen.variant.name + "\n")
    print(f"chosen: {chosen.variant.name}, {chosen.variant.label}, t_valid {chosen.t_valid_ns:.2f} ns at "
          f"{STEP_CORNER}, worst INL {chosen.inl:+.3f} LSB ({chosen.inl_corner}), done in "
          f"{time.monotonic() - started:.0f} s", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description="Booster count and size against threshold shift, INL, delay and current.")
    parser.add_argument("--design", default=str(generator.ROOT / "data" / "design_point.toml"))
    parser.add_argument("--out", default=str(generator.ROOT / "build" / "booster"))
    parser.add_argument("--only", help="comma-separated variant names")
    parser.add_argument("--reuse-sizing", action="store_true",
                        help="keep a variant's sizing table when its folder holds the same design point")
    arguments = parser.parse_args()
    try:
        return run_study(arguments)
    except (generator.GeneratorError, point.PointError, ReadingError) as error:
        print(f"booster_study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
