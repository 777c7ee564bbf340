#!/usr/bin/env python3
# Range and comparator length study

import argparse
import copy
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import bank  # noqa: E402
import generator  # noqa: E402
from bank import Corner  # noqa: E402
from post.linearity import linearity  # noqa: E402

RANGES_V = ((1.00, 1.90), (1.10, 1.80), (1.15, 1.75), (1.20, 1.70))
LENGTHS_UM = (0.5, 1.0, 1.5, 2.0)
SMALL_AREA_UM2 = 4.5
NMOS_FINGER_MAX_UM = 1.5
GRID_NM = 5
KEEP_LIMIT_LSB = 0.40
BINDING_LIMIT_LSB = 0.5
CURRENT_LIMIT_MA = 12.0
WORKERS = 4

CORNERS = bank.SIGNOFF
CROSSINGS = tuple(Corner(process, temperature, vdd)
                  for process in ("ss", "ff", "sf", "fs")
                  for temperature in (-40, 85)
                  for vdd in (3.0, 3.3, 3.6)) + (Corner("sf", 27), Corner("fs", 27))

SUMMARY_HEADER = ("candidate,v_lo_v,v_hi_v,l_um,corner,vdd_v,temp_c,lsb_mv,dnl_min,dnl_min_k,dnl_max,dnl_max_k,"
                  "inl_min,inl_min_k,inl_max,inl_max_k")
WORST_HEADER = ("candidate,v_lo_v,v_hi_v,l_um,small_w_um,small_fingers,worst_inl,worst_inl_corner,worst_inl_k,"
                "worst_dnl,worst_dnl_corner,worst_dnl_k,i_tt_ma,i_worst_ma,i_worst_corner,kept")


class NoCandidate(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    v_lo: float
    v_hi: float
    l_um: float

    @property
    def name(self):
        return f"r{round(self.v_lo * 100):03d}_{round(self.v_hi * 100):03d}_l{self.l_um:.1f}".replace(".", "p")

    @property
    def span_mv(self):
        return round((self.v_hi - self.v_lo) * 1000)

    @property
    def length_nm(self):
        return round(self.l_um * 1000)


def all_candidates():
    return [Candidate(v_lo, v_hi, length) for length in LENGTHS_UM for v_lo, v_hi in RANGES_V]


def small_device(l_um):
    """Width on the 5 nm grid that holds the smaller device at 4.5 um2, in the fewest nmos fingers of at most 1.5 um."""
    length_nm = round(l_um * 1000)
    if length_nm <= 0:
        raise ValueError(f"comparator length {l_um} um is not positive")
    width_nm = round(SMALL_AREA_UM2 * 1e6 / length_nm / GRID_NM) * GRID_NM
    fingers = math.ceil(width_nm / (NMOS_FINGER_MAX_UM * 1000))
    if width_nm % (fingers * GRID_NM):
        raise ValueError(f"{width_nm} nm does not split into {fingers} fingers on the {GRID_NM} nm grid")
    return width_nm / 1000, fingers


def candidate_design(base, candidate):
    design = copy.deepcopy(base)
    width_um, fingers = small_device(candidate.l_um)
    design["v_lo"] = float(candidate.v_lo)
    design["v_hi"] = float(candidate.v_hi)
    design["comparator"]["l_um"] = float(candidate.l_um)
    design["comparator"]["small_w_um"] = width_um
    design["comparator"]["small_fingers"] = fingers
    return generator.check_design(design, candidate.name)


def write_candidate(path, base, candidate):
    design = candidate_design(base, candidate)
    generator.write_design(path, design, title(candidate))
    return design


def title(candidate):
    return f"Design point of range study candidate {candidate.name}"


# Fit, size and netlist one design point in its own folder
def prepare(design_path, folder, jobs, ketiq, sizing=None):
    design = generator.read_design(design_path)
    length = design["comparator"]["l_um"]
    started = time.monotonic()
    if sizing is None:
        print(f"{folder}: fit at L = {length:g} um", flush=True)
        fit = generator.make_fit(length, folder / "hv_fit.toml", folder / "fit")
        sizing = folder / "sizing.csv"
        print(f"{folder}: ketiq size on {jobs} jobs", flush=True)
        elapsed = generator.size(design_path, fit, sizing, folder / "size", jobs, ketiq)
        print(f"{folder}: sized in {elapsed:.0f} s", flush=True)
    table = bank.read_sizing(sizing)
    netlist = folder / "slices.spice"
    generator.slices(design_path, sizing, netlist, ketiq)
    bank.read_slices(netlist)
    residual = max(abs(row.residual_mv) for row in table.rows)
    print(f"{folder}: worst sizing residual {residual:.3f} mV, prepared in {time.monotonic() - started:.0f} s", flush=True)
    return netlist


@dataclass
class Reading:
    corner: Corner
    result: object

    def row(self, candidate):
        result = self.result
        values = (result.dnl_min(), result.dnl_max(), result.inl_min(), result.inl_max())
        extremes = ",".join(f"{extreme.value:.4f},{extreme.index}" for extreme in values)
        return (f"{candidate.name},{candidate.v_lo:.2f},{candidate.v_hi:.2f},{candidate.l_um:g},{self.corner.name},"
                f"{self.corner.vdd:g},{self.corner.temperature:g},{result.lsb * 1e3:.4f},{extremes}")


@dataclass
class Worst:
    candidate: Candidate
    inl: float
    inl_corner: str
    inl_k: int
    dnl: float
    dnl_corner: str
    dnl_k: int
    current_ma: float = float("nan")
    current_tt_ma: float = float("nan")
    current_corner: str = ""

    def kept(self, limit=KEEP_LIMIT_LSB, current_limit=CURRENT_LIMIT_MA):
        return abs(self.inl) <= limit and abs(self.dnl) <= limit and self.current_ma <= current_limit


def worst_of(candidate, readings):
    """Largest |INL| and |DNL| over the corners, the first corner on a tie."""
    if not readings:
        raise ValueError(f"no corner readings for {candidate.name}")
    inl = max(readings, key=lambda reading: abs(reading.result.inl_worst().value))
    dnl = max(readings, key=lambda reading: abs(reading.result.dnl_worst().value))
    return Worst(candidate,
                 inl.result.inl_worst().value, inl.corner.name, inl.result.inl_worst().index,
                 dnl.result.dnl_worst().value, dnl.corner.name, dnl.result.dnl_worst().index)


def with_current(worst, supplies):
    """Add the highest mean current over the corners, with its corner, and the tt figure."""
    means = [mean for mean, _ in supplies]
    highest = max(range(len(CORNERS)), key=lambda index: means[index])
    worst.current_ma, worst.current_corner, worst.current_tt_ma = means[highest], CORNERS[highest].name, means[0]
    return worst


def pick(worsts, limit=KEEP_LIMIT_LSB):
    """Shortest L_c among the kept candidates, then the widest range, then the least worst figure."""
    kept = [worst for worst in worsts if worst.kept(limit)]
    if not kept:
        raise NoCandidate(f"no candidate keeps worst |INL| and |DNL| within {limit} LSB "
                          f"and its 6-bit current within {CURRENT_LIMIT_MA:g} mA")
    return min(kept, key=lambda worst: (*rank(worst.candidate), max(abs(worst.inl), abs(worst.dnl)), worst.candidate.name))


def decide(worsts, failed, limit=KEEP_LIMIT_LSB):
    """Pick by the rule, and list the failed candidates that could have ranked ahead of the pick."""
    try:
        chosen = pick(worsts, limit)
    except NoCandidate:
        chosen = None
    blocking = [candidate for candidate in failed
                if chosen is None or rank(candidate) <= rank(chosen.candidate)]
    return chosen, blocking


def rank(candidate):
    return candidate.length_nm, -candidate.span_mv


def failed_row(candidate, design):
    comparator = design["comparator"]
    return (f"{candidate.name},{candidate.v_lo:.2f},{candidate.v_hi:.2f},{candidate.l_um:g},"
            f"{comparator['small_w_um']:g},{comparator['small_fingers']},,,,,,,,,,failed")


def worst_row(worst, design):
    comparator = design["comparator"]
    candidate = worst.candidate
    return (f"{candidate.name},{candidate.v_lo:.2f},{candidate.v_hi:.2f},{candidate.l_um:g},"
            f"{comparator['small_w_um']:g},{comparator['small_fingers']},"
            f"{worst.inl:.4f},{worst.inl_corner},{worst.inl_k},{worst.dnl:.4f},{worst.dnl_corner},{worst.dnl_k},"
            f"{worst.current_tt_ma:.3f},{worst.current_ma:.3f},{worst.current_corner},{'yes' if worst.kept() else 'no'}")


def supply_currents(jobs, workers):
    """Mean and peak supply current in mA of each (netlist, corner, folder, v_lo, v_hi), or the exception."""
    def one(job):
        netlist, corner, folder, v_lo, v_hi = job
        try:
            mean, peak = bank.supply_current(netlist, corner, folder, v_lo, v_hi)
        except (bank.NetlistError, bank.SimulationError, bank.MeasureError) as error:
            print(f"{folder}: failed: {error}", flush=True)
            return error
        print(f"{folder}: mean {mean * 1e3:.2f} mA, peak {peak * 1e3:.2f} mA", flush=True)
        return mean * 1e3, peak * 1e3

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def shortfalls(worst, limit=KEEP_LIMIT_LSB, current_limit=CURRENT_LIMIT_MA):
    """What keeps a design point from the rule, as text; empty when it holds."""
    found = []
    if not abs(worst.inl) <= limit:
        found.append(f"worst INL {worst.inl:+.4f} LSB ({worst.inl_corner}, k = {worst.inl_k}) past {limit} LSB")
    if not abs(worst.dnl) <= limit:
        found.append(f"worst DNL {worst.dnl:+.4f} LSB ({worst.dnl_corner}, k = {worst.dnl_k}) past {limit} LSB")
    if current_limit is not None and not worst.current_ma <= current_limit:
        found.append(f"6-bit current {worst.current_ma:.3f} mA ({worst.current_corner}) past {current_limit:g} mA")
    return found


def misses(corner, result, limit=BINDING_LIMIT_LSB):
    """Each extreme past the binding limit, as text."""
    found = []
    for figure, extreme, sign in (("DNL min", result.dnl_min(), -1), ("DNL max", result.dnl_max(), 1),
                                  ("INL min", result.inl_min(), -1), ("INL max", result.inl_max(), 1)):
        if sign * extreme.value > limit:
            found.append(f"{corner.label}: {figure} {extreme.value:+.3f} LSB at k = {extreme.index}, "
                         f"limit {sign * limit:+.1f}")
    return found


def print_readings(readings):
    print(f"{'corner':<16}{'LSB mV':>8}{'DNL min':>9}{'k':>4}{'DNL max':>9}{'k':>4}"
          f"{'INL min':>9}{'k':>4}{'INL max':>9}{'k':>4}", flush=True)
    for reading in readings:
        result = reading.result
        extremes = "".join(f"{extreme.value:+9.3f}{extreme.index:4d}" for extreme in
                           (result.dnl_min(), result.dnl_max(), result.inl_min(), result.inl_max()))
        print(f"{reading.corner.label:<16}{result.lsb * 1e3:8.3f}{extremes}", flush=True)


def run_study(arguments):
    started = time.monotonic()
    out = Path(arguments.out)
    base = generator.read_design(arguments.design)
    ketiq = generator.snapshot(out)
    candidates = all_candidates()
    if arguments.only:
        names = arguments.only.split(",")
        unknown = sorted(set(names) - {candidate.name for candidate in candidates})
        if unknown:
            raise SystemExit(f"range_study: unknown candidates {unknown}")
        candidates = [candidate for candidate in candidates if candidate.name in names]

    # Prepare each candidate in its own run folder, one at a time
    designs, netlists, failed = {}, {}, {}
    for candidate in candidates:
        folder = out / candidate.name
        design_path, sizing = folder / "design.toml", folder / "sizing.csv"
        text = generator.design_text(candidate_design(base, candidate), title(candidate))
        reuse = (arguments.reuse_sizing and sizing.is_file() and design_path.is_file()
                 and design_path.read_text() == text)
        if reuse:
            print(f"{folder}: keeps its sizing table", flush=True)
            shutil.rmtree(folder / "corners", ignore_errors=True)
        else:
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            design_path.write_text(text)
        designs[candidate] = generator.read_design(design_path)
        try:
            netlists[candidate] = prepare(design_path, folder, arguments.jobs, ketiq, sizing if reuse else None)
        except (generator.GeneratorError, bank.SizingError, bank.NetlistError) as error:
            failed[candidate] = str(error)
            print(f"{folder}: FAILED: {error}", flush=True)

    # Measure every prepared candidate at every corner through one pool
    prepared = [candidate for candidate in candidates if candidate in netlists]
    jobs = [(netlists[candidate], corner, out / candidate.name / "corners" / corner.name)
            for candidate in prepared for corner in CORNERS]
    print(f"{len(jobs)} corner runs on {arguments.jobs} workers", flush=True)
    thresholds = iter(bank.measure_corners(jobs, arguments.jobs, keep_going=True))
    measured = {candidate: [next(thresholds) for _ in CORNERS] for candidate in prepared}

    # Measure the 6-bit supply current at every corner, vin swept over the range
    supply_jobs = [(netlists[candidate], corner, out / candidate.name / "supply" / corner.name, candidate.v_lo, candidate.v_hi)
                   for candidate in prepared for corner in CORNERS]
    supplies = iter(supply_currents(supply_jobs, arguments.jobs))
    currents = {candidate: [next(supplies) for _ in CORNERS] for candidate in prepared}

    # Tabulate linearity and the worst figures of each candidate
    summary, worst_rows, worsts = [SUMMARY_HEADER], [WORST_HEADER], []
    for candidate in candidates:
        errors = [str(values) for values in [*measured.get(candidate, []), *currents.get(candidate, [])]
                  if isinstance(values, Exception)]
        if errors and candidate not in failed:
            failed[candidate] = errors[0]
        if candidate in failed:
            worst_rows.append(failed_row(candidate, designs[candidate]))
            print(f"\n{candidate.name}: FAILED: {failed[candidate]}", flush=True)
            continue
        readings = [Reading(corner, linearity(values, bank.COUNT)) for corner, values in zip(CORNERS, measured[candidate])]
        summary += [reading.row(candidate) for reading in readings]
        worst = with_current(worst_of(candidate, readings), currents[candidate])
        worsts.append(worst)
        worst_rows.append(worst_row(worst, designs[candidate]))
        print(f"\n{candidate.name}: worst INL {worst.inl:+.3f} LSB ({worst.inl_corner}, k = {worst.inl_k}), "
              f"worst DNL {worst.dnl:+.3f} LSB ({worst.dnl_corner}, k = {worst.dnl_k}), "
              f"supply {worst.current_tt_ma:.2f} mA at tt, {worst.current_ma:.2f} mA at {worst.current_corner}", flush=True)
        print_readings(readings)
    (out / "summary.csv").write_text("\n".join(summary) + "\n")
    (out / "worst.csv").write_text("\n".join(worst_rows) + "\n")
    print(f"\nwrote {out / 'summary.csv'} and {out / 'worst.csv'}", flush=True)

    # Draw worst |INL| against L_c
    import plot_range
    plot_range.plot(out / "worst.csv", out / "range_inl.png")
    print(f"wrote {out / 'range_inl.png'}", flush=True)

    # Apply the rule
    (out / "chosen.txt").unlink(missing_ok=True)
    chosen, blocking = decide(worsts, list(failed))
    for candidate, reason in failed.items():
        print(f"failed candidate {candidate.name}: {reason}", flush=True)
    if chosen is not None:
        design = designs[chosen.candidate]
        print(f"\nchosen: {chosen.candidate.name}, range {chosen.candidate.v_lo:.2f} V to {chosen.candidate.v_hi:.2f} V, "
              f"L_c {chosen.candidate.l_um:g} um, smaller device {design['comparator']['small_w_um']:g} um in "
              f"{design['comparator']['small_fingers']} fingers, worst INL {chosen.inl:+.3f} LSB ({chosen.inl_corner}), "
              f"worst DNL {chosen.dnl:+.3f} LSB ({chosen.dnl_corner}), supply {chosen.current_ma:.2f} mA at {chosen.current_corner}", flush=True)
    if blocking:
        print(f"undecided: {', '.join(candidate.name for candidate in blocking)} failed and would rank "
              f"ahead of {'the pick' if chosen else 'every candidate'} if kept", flush=True)
        return 1
    if chosen is None:
        raise NoCandidate(f"no candidate keeps worst |INL| and |DNL| within {KEEP_LIMIT_LSB} LSB "
                          f"and its 6-bit current within {CURRENT_LIMIT_MA:g} mA")
    (out / "chosen.txt").write_text(chosen.candidate.name + "\n")
    print(f"design point {out / chosen.candidate.name / 'design.toml'}, "
          f"done in {time.monotonic() - started:.0f} s", flush=True)
    return 1 if failed else 0


def run_crossings(arguments):
    started = time.monotonic()
    out = Path(arguments.out)
    point, sizing = arguments.point, arguments.sizing
    if point is None:
        chosen = out / "chosen.txt"
        if not chosen.is_file():
            raise SystemExit(f"range_study: no {chosen}, run the study first or give --point")
        name = chosen.read_text().strip()
        point = out / name / "design.toml"
        sizing = sizing or out / name / "sizing.csv"
    folder = Path(arguments.crossings_out) if arguments.crossings_out else out / "crossings"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(point, folder / "design.toml")
    print(f"crossings of {point} in {folder}", flush=True)
    netlist = prepare(folder / "design.toml", folder, arguments.jobs, generator.snapshot(folder), sizing)

    # Measure every crossing through the pool
    jobs = [(netlist, corner, folder / corner.name) for corner in CROSSINGS]
    thresholds = bank.measure_corners(jobs, arguments.jobs)
    readings = [Reading(corner, linearity(values, bank.COUNT)) for corner, values in zip(CROSSINGS, thresholds)]

    # Tabulate against the binding limit and list each miss
    rows = ["corner,vdd_v,temp_c,lsb_mv,dnl_min,dnl_min_k,dnl_max,dnl_max_k,inl_min,inl_min_k,inl_max,inl_max_k,verdict"]
    found = []
    for reading in readings:
        result = reading.result
        extremes = ",".join(f"{extreme.value:.4f},{extreme.index}" for extreme in
                            (result.dnl_min(), result.dnl_max(), result.inl_min(), result.inl_max()))
        missed = misses(reading.corner, result)
        found += missed
        rows.append(f"{reading.corner.name},{reading.corner.vdd:g},{reading.corner.temperature:g},"
                    f"{result.lsb * 1e3:.4f},{extremes},{'miss' if missed else 'pass'}")
    (folder / "summary.csv").write_text("\n".join(rows) + "\n")
    (folder / "misses.txt").write_text("".join(line + "\n" for line in found))
    print()
    print_readings(readings)
    print(f"\n{len(found)} misses of +-{BINDING_LIMIT_LSB} LSB over {len(CROSSINGS)} crossings", flush=True)
    for line in found:
        print(f"  {line}", flush=True)
    print(f"wrote {folder / 'summary.csv'} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


def run_check(arguments):
    """Hold the committed design point and its sizing table to 0.40 LSB on the schematic. The
    6-bit current is reported, not judged, because its row is a stretch row that gates nothing."""
    started = time.monotonic()
    folder = Path(arguments.out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    design = generator.read_design(arguments.design)
    candidate = Candidate(design["v_lo"], design["v_hi"], design["comparator"]["l_um"])
    sizing = Path(arguments.sizing or "data/tiq_sizing.csv")
    print(f"check of {arguments.design} and {sizing} in {folder}", flush=True)
    netlist = prepare(Path(arguments.design), folder, arguments.jobs, generator.snapshot(folder), sizing)

    # Measure the thresholds and the 6-bit current at every corner
    jobs = [(netlist, corner, folder / corner.name) for corner in CORNERS]
    thresholds = bank.measure_corners(jobs, arguments.jobs)
    readings = [Reading(corner, linearity(values, bank.COUNT)) for corner, values in zip(CORNERS, thresholds)]
    supplies = supply_currents([(netlist, corner, folder / "supply" / corner.name, candidate.v_lo, candidate.v_hi)
                                for corner in CORNERS], arguments.jobs)
    errors = [str(value) for value in supplies if isinstance(value, Exception)]
    if errors:
        raise bank.SimulationError(errors[0])

    # Judge the worst figures against the rule
    worst = with_current(worst_of(candidate, readings), supplies)
    means = [mean for mean, _ in supplies]
    print()
    print_readings(readings)
    for corner, mean in zip(CORNERS, means):
        print(f"{corner.label:<16}6-bit current {mean:.3f} mA", flush=True)
    found = shortfalls(worst, current_limit=None)
    verdict = f"misses {KEEP_LIMIT_LSB} LSB" if found else f"holds {KEEP_LIMIT_LSB} LSB"
    stretch = "within" if worst.current_ma <= CURRENT_LIMIT_MA else "past"
    print(f"\ndesign point {verdict}: worst INL {worst.inl:+.4f} LSB ({worst.inl_corner}), worst DNL {worst.dnl:+.4f} LSB "
          f"({worst.dnl_corner}), 6-bit current {worst.current_ma:.3f} mA ({worst.current_corner}, {stretch} the "
          f"{CURRENT_LIMIT_MA:g} mA stretch row), in {time.monotonic() - started:.0f} s", flush=True)
    for line in found:
        print(f"  {line}", flush=True)
    return 1 if found else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="INL and DNL of each range and comparator length over the corners.")
    parser.add_argument("--design", default="data/design_point.toml", help="design point that the candidates start from")
    parser.add_argument("--out", default="build/range", help="run folder, one subfolder per candidate")
    parser.add_argument("--jobs", type=int, default=WORKERS, help="ngspice processes at a time")
    parser.add_argument("--only", help="comma-separated candidate names, all when absent")
    parser.add_argument("--reuse-sizing", action="store_true",
                        help="keep a candidate's sizing table when its folder holds the same design point")
    parser.add_argument("--crossings", action="store_true",
                        help="run one design point at the process, temperature and supply crossings instead")
    parser.add_argument("--point", help="design point for --crossings (default: the chosen candidate)")
    parser.add_argument("--sizing", help="sizing table of --point, to skip ketiq size")
    parser.add_argument("--crossings-out", help="run folder of --crossings (default: OUT/crossings)")
    parser.add_argument("--check", action="store_true",
                        help="hold the design point and --sizing (default data/tiq_sizing.csv) to 0.40 LSB, in OUT")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= WORKERS:
        parser.error(f"--jobs must lie between 1 and {WORKERS}")
    if arguments.crossings:
        return run_crossings(arguments)
    if arguments.check:
        return run_check(arguments)
    return run_study(arguments)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bank.SizingError, bank.NetlistError, bank.SimulationError, bank.MeasureError,
            generator.GeneratorError, NoCandidate) as error:
        sys.exit(f"range_study: {error}")
