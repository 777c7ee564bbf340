#!/usr/bin/env python3
# Speed study table, rule and plot

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

STEP_LIMIT_NS = 10.0
STEP_AIM_NS = 7.0
CURRENT_LIMIT_MA = 12.0
LINEARITY_LIMIT_LSB = 0.40
FIVE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STEP_CORNERS = ("ss_hot", "ss_cold", "ff_cold")


class SummaryError(ValueError):
    pass


@dataclass
class Row:
    name: str
    area_um2: float
    step_ns: dict
    fs_up_ns: float
    fs_down_ns: float
    i6_ma: float
    inl_lsb: float = math.nan
    dnl_lsb: float = math.nan

    @property
    def full(self):
        return all(corner in self.step_ns for corner in STEP_CORNERS) and not math.isnan(self.inl_lsb)

    @property
    def worst_step_ns(self):
        return max(self.step_ns.values())


def area_of(name):
    """Smaller-device area from a candidate name such as r110_180_l1p5_a3_s6x3."""
    for part in name.split("_"):
        if part.startswith("a") and part[1:2].isdigit():
            return float(part[1:].replace("p", "."))
    raise SummaryError(f"candidate {name} names no area")


def read_results(path):
    """Rows of results.csv; a later line of one figure replaces an earlier one."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"no results file {path}")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["candidate", "bench", "corner", "figure", "value"]:
            raise SummaryError(f"{path}: unexpected header {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SummaryError(f"{path}:{number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}:{number}: {record['figure']} is not finite")
            figures.setdefault(record["candidate"], {})[(record["bench"], record["corner"], record["figure"])] = value
    return [row_of(name, values) for name, values in figures.items()]


def row_of(name, values):
    steps = {corner: values[("step", corner, "t_valid_ns")] for corner in STEP_CORNERS
             if ("step", corner, "t_valid_ns") in values}
    for key in (("step", "ss_hot", "t_fs_up_ns"), ("step", "ss_hot", "t_fs_down_ns"), ("supply", "ff_cold", "i6_ma")):
        if key not in values:
            raise SummaryError(f"{name} has no {key[0]} {key[2]} at {key[1]}")
    row = Row(name, area_of(name), steps, values[("step", "ss_hot", "t_fs_up_ns")],
              values[("step", "ss_hot", "t_fs_down_ns")], values[("supply", "ff_cold", "i6_ma")])
    linearity = [(corner, figure) for corner in FIVE_CORNERS
                 for figure in ("inl6_min_lsb", "inl6_max_lsb", "dnl6_min_lsb", "dnl6_max_lsb")]
    found = [key for key in linearity if ("transfer", *key) in values]
    if found and len(found) != len(linearity):
        raise SummaryError(f"{name} has transfer figures at only some corners")
    if found:
        row.inl_lsb = max((values[("transfer", c, f)] for c, f in linearity if f.startswith("inl")), key=abs)
        row.dnl_lsb = max((values[("transfer", c, f)] for c, f in linearity if f.startswith("dnl")), key=abs)
    return row


def shortfalls(row, min_area):
    """Reasons that keep a fully measured candidate from the pick; none when it is kept."""
    reasons = []
    if row.area_um2 < min_area:
        reasons.append(f"area {row.area_um2:g} um2 below {min_area:g}")
    if row.worst_step_ns > STEP_LIMIT_NS:
        reasons.append(f"step {row.worst_step_ns:.2f} ns")
    if row.i6_ma > CURRENT_LIMIT_MA:
        reasons.append(f"i6 {row.i6_ma:.2f} mA")
    if abs(row.inl_lsb) > LINEARITY_LIMIT_LSB:
        reasons.append(f"INL {row.inl_lsb:+.3f} LSB")
    if abs(row.dnl_lsb) > LINEARITY_LIMIT_LSB:
        reasons.append(f"DNL {row.dnl_lsb:+.3f} LSB")
    return reasons


def span_of(name):
    """Range width in mV from a candidate name such as r110_180_l1p5_a3_s6x3."""
    try:
        low, high = name.split("_")[:2]
        return (int(high) - int(low.lstrip("r"))) * 10
    except ValueError:
        raise SummaryError(f"candidate {name} names no range") from None


def pick(rows, min_area):
    """Among the kept candidates the widest range, for the LSB that mismatch needs, then the
    fastest by its slowest step corner; None when none is kept."""
    kept = [row for row in rows if row.full and not shortfalls(row, min_area)]
    if not kept:
        return None
    return min(kept, key=lambda row: (-span_of(row.name), row.worst_step_ns, row.i6_ma))


def table(rows, min_area):
    lines = ["candidate,area_um2,step_ss_hot_ns,fs_up_ns,fs_down_ns,step_ss_cold_ns,step_ff_cold_ns,"
             "i6_ff_cold_ma,worst_inl_lsb,worst_dnl_lsb,kept"]
    for row in sorted(rows, key=lambda r: r.name):
        cells = [row.name, f"{row.area_um2:g}", f"{row.step_ns['ss_hot']:.2f}", f"{row.fs_up_ns:.2f}",
                 f"{row.fs_down_ns:.2f}"]
        cells += [f"{row.step_ns[c]:.2f}" if c in row.step_ns else "" for c in ("ss_cold", "ff_cold")]
        cells.append(f"{row.i6_ma:.2f}")
        cells += [f"{row.inl_lsb:+.3f}", f"{row.dnl_lsb:+.3f}"] if row.full else ["", ""]
        cells.append(("no: " + "; ".join(shortfalls(row, min_area)) if shortfalls(row, min_area) else "yes")
                     if row.full else "step and current only")
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def plot(rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for row in rows:
        marker = "o" if "_l1p5_" in row.name else "s" if "_l1p25_" in row.name else "^"
        axis.scatter(row.i6_ma, row.step_ns["ss_hot"], marker=marker, color="black" if row.full else "grey")
        axis.annotate(row.name, (row.i6_ma, row.step_ns["ss_hot"]), fontsize=5, xytext=(3, 2),
                      textcoords="offset points")
    axis.axhline(STEP_LIMIT_NS, color="red", linewidth=0.8)
    axis.axhline(STEP_AIM_NS, color="red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("6-bit current at ff -40 C (mA)")
    axis.set_ylabel("step time at ss 85 C (ns)")
    axis.set_title("Speed study: circles L_c 1.5 um, squares 1.25 um, triangles 1 um")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default="build/speed/results.csv")
    parser.add_argument("--min-area", type=float, required=True, help="area floor from the mismatch study, um2")
    parser.add_argument("--table", default="build/speed/table.csv")
    parser.add_argument("--plot")
    arguments = parser.parse_args(argv)
    try:
        rows = read_results(arguments.results)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    Path(arguments.table).write_text(table(rows, arguments.min_area))
    print(f"wrote {arguments.table}")
    if arguments.plot:
        plot(rows, arguments.plot)
        print(f"wrote {arguments.plot}")
    chosen = pick(rows, arguments.min_area)
    if chosen is None:
        print("no candidate is kept")
        return 1
    aim = "meets" if chosen.worst_step_ns <= STEP_AIM_NS else f"misses by {chosen.worst_step_ns - STEP_AIM_NS:.2f} ns"
    print(f"chosen: {chosen.name}, slowest step {chosen.worst_step_ns:.2f} ns ({aim} the 7 ns aim), "
          f"i6 {chosen.i6_ma:.2f} mA, worst INL {chosen.inl_lsb:+.3f} LSB, worst DNL {chosen.dnl_lsb:+.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
