#!/usr/bin/env python3
# Speed study of the bank

import argparse
import csv
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import generator  # noqa: E402
import point  # noqa: E402

STEP_CORNERS = ("ss_hot", "ss_cold", "ff_cold")
STEP_FIGURES = ("t_valid_ns", "t_fs_up_ns", "t_fs_down_ns", "t_up2_ns", "t_down2_ns", "t_up32_ns",
                "t_down32_ns", "t_up62_ns", "t_down62_ns")
LINEARITY_FIGURES = ("inl6_min_lsb", "inl6_max_lsb", "dnl6_min_lsb", "dnl6_max_lsb", "lsb_mv")
HEADER = ("candidate", "bench", "corner", "figure", "value")


@dataclass(frozen=True)
class Candidate:
    name: str
    v_lo: float
    v_hi: float
    l_um: float
    area_um2: float
    s1_um: float = 2.0
    s1_fingers: int = 1
    extra: tuple = field(default=())

    def design(self, base):
        width, fingers = point.small_device(self.area_um2, self.l_um)
        changes = {"v_lo": self.v_lo, "v_hi": self.v_hi, "comparator.l_um": self.l_um,
                   "comparator.small_w_um": width, "comparator.small_fingers": fingers,
                   "selector.s1_wn_um": self.s1_um, "selector.s1_wp_um": self.s1_um}
        if "s1_fingers" in base["selector"]:
            changes["selector.s1_fingers"] = self.s1_fingers
        elif self.s1_fingers != 1:
            raise point.PointError(f"{self.name}: the design point has no s1_fingers key")
        changes.update(dict(self.extra))
        return point.variant(base, **changes)


def grid():
    """Candidates by name: range, L_c, smaller-device area, S1 width per device and fingers."""
    candidates = []
    for l_um in (1.25, 1.5):
        for v_lo, v_hi in ((1.00, 1.90), (1.10, 1.80), (1.15, 1.75)):
            for area in (3.0, 4.5):
                candidates.append(Candidate(name(v_lo, v_hi, l_um, area, 2.0, 1), v_lo, v_hi, l_um, area))
    for l_um, (v_lo, v_hi), area in ((1.0, (1.20, 1.70), 3.0), (1.0, (1.15, 1.75), 3.0)):
        candidates.append(Candidate(name(v_lo, v_hi, l_um, area, 2.0, 1), v_lo, v_hi, l_um, area))
    for s1_fingers in (2, 3):
        for v_lo, v_hi, area in ((1.00, 1.90, 4.5), (1.10, 1.80, 3.0), (1.10, 1.80, 4.5), (1.15, 1.75, 3.0)):
            candidates.append(Candidate(name(v_lo, v_hi, 1.5, area, 2.0 * s1_fingers, s1_fingers), v_lo, v_hi,
                                        1.5, area, 2.0 * s1_fingers, s1_fingers))
    for v_lo, v_hi, area, s1_fingers in ((1.00, 1.90, 3.0, 3), (1.10, 1.80, 2.25, 3), (1.10, 1.80, 3.0, 4),
                                         (1.10, 1.80, 2.25, 4)):
        candidates.append(Candidate(name(v_lo, v_hi, 1.5, area, 2.0 * s1_fingers, s1_fingers), v_lo, v_hi,
                                    1.5, area, 2.0 * s1_fingers, s1_fingers))

    # Smaller device in one finger, since narrow fingers move the corner bows
    for v_lo, v_hi, area, s1_fingers in ((1.10, 1.80, 3.0, 3), (1.10, 1.80, 3.0, 2), (1.00, 1.90, 3.0, 3)):
        width, _ = point.small_device(area, 1.5)
        candidates.append(Candidate(name(v_lo, v_hi, 1.5, area, 2.0 * s1_fingers, s1_fingers) + "_f1", v_lo, v_hi,
                                    1.5, area, 2.0 * s1_fingers, s1_fingers,
                                    (("comparator.small_w_um", width), ("comparator.small_fingers", 1))))

    # Shorter comparators with the smaller device in one 2 um finger
    for l_um, v_lo, v_hi in ((1.25, 1.10, 1.80), (1.25, 1.00, 1.90), (1.25, 1.15, 1.75), (1.0, 1.10, 1.80)):
        area = round(2.0 * l_um, 3)
        candidates.append(Candidate(name(v_lo, v_hi, l_um, area, 6.0, 3) + "_f1", v_lo, v_hi, l_um, area, 6.0, 3,
                                    (("comparator.small_w_um", 2.0), ("comparator.small_fingers", 1))))
    return {candidate.name: candidate for candidate in candidates}


def name(v_lo, v_hi, l_um, area, s1_um, s1_fingers):
    text = f"r{round(v_lo * 100):03d}_{round(v_hi * 100):03d}_l{l_um:g}_a{area:g}_s{s1_um:g}x{s1_fingers}"
    return text.replace(".", "p")


def run_candidate(candidate, base, out, fits, ketiq, full):
    folder = out / candidate.name
    started = time.monotonic()
    config = point.prepare(candidate.design(base), folder, fits, jobs=2, ketiq=ketiq)
    rows = []
    runs = [("step", corner) for corner in (STEP_CORNERS if full else STEP_CORNERS[:1])]
    runs += [("supply", "ff_cold")]
    if full:
        runs += [("transfer", corner) for corner in point.CORNERS] + [("supply", "tt")]
    for bench, corner in runs:
        figures, _ = point.simulate(config, bench, corner)
        wanted = {"step": STEP_FIGURES, "supply": ("i6_ma",), "transfer": LINEARITY_FIGURES}[bench]
        missing = [figure for figure in wanted if figure not in figures]
        if missing:
            raise point.PointError(f"{candidate.name}: {bench} at {corner} printed no {', '.join(missing)}")
        rows += [(candidate.name, bench, corner, figure, figures[figure]) for figure in wanted]
        print(f"{candidate.name}: {bench} {corner}: "
              + ", ".join(f"{figure} {figures[figure]:.4g}" for figure in wanted[:3]), flush=True)
    print(f"{candidate.name}: done in {time.monotonic() - started:.0f} s", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/speed")
    parser.add_argument("--design", default="data/design_point.toml")
    parser.add_argument("--only", help="comma-separated candidate names")
    parser.add_argument("--full", action="store_true", help="also step at ss_cold and ff_cold, transfer at five corners")
    parser.add_argument("--workers", type=int, default=1, help="candidates at a time, each sized on 2 jobs")
    parser.add_argument("--list", action="store_true")
    arguments = parser.parse_args(argv)

    candidates = grid()
    if arguments.list:
        print("\n".join(candidates))
        return 0
    chosen = list(candidates.values())
    if arguments.only:
        names = arguments.only.split(",")
        unknown = [n for n in names if n not in candidates]
        if unknown:
            raise SystemExit(f"speed_study: unknown candidates {unknown}")
        chosen = [candidates[n] for n in names]

    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    base = generator.read_design(arguments.design)
    ketiq = generator.snapshot(out)
    results = out / "results.csv"
    failures = 0
    with ThreadPoolExecutor(arguments.workers) as pool:
        futures = {pool.submit(run_candidate, c, base, out, out, ketiq, arguments.full): c for c in chosen}
        for future, candidate in futures.items():
            try:
                rows = future.result()
            except (point.PointError, generator.GeneratorError) as error:
                print(f"{candidate.name}: FAILED: {error}", flush=True)
                failures += 1
                continue
            new = not results.is_file()
            with results.open("a", newline="") as handle:
                writer = csv.writer(handle)
                if new:
                    writer.writerow(HEADER)
                writer.writerows(rows)
    print(f"appended to {results}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
