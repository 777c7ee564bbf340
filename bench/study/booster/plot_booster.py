#!/usr/bin/env python3
# Booster study figure

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_LABELS = ("tt 27", "ss -40", "ss 85", "ff -40", "ff 85")
MARKERS = {"1": "v", "32": "o", "63": "^"}
KEEP_LIMIT_LSB = 0.40


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}, run booster_study.py first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    absent = [column for column in columns if column not in rows[0]]
    if absent:
        raise ValueError(f"{path} has no column {absent[0]}")
    return rows


def series(rows, variant, column, **match):
    """Values of one column in corner order, for one variant and the matching rows."""
    values = {}
    for row in rows:
        if row["variant"] == variant and all(row[key] == value for key, value in match.items()):
            values[row["corner"]] = float(row[column])
    absent = [corner for corner in CORNERS if corner not in values]
    if absent:
        raise ValueError(f"{variant}: no {column} at {absent[0]}")
    return [values[corner] for corner in CORNERS]


def plot(folder, path):
    folder = Path(folder)
    probes = read_rows(folder / "probes.csv", ("variant", "corner", "k", "simulated_mv", "bow_lsb"))
    transfer = read_rows(folder / "transfer.csv", ("variant", "corner", "inl6_max_lsb", "inl6_min_lsb"))
    variants = list(dict.fromkeys(row["variant"] for row in transfer))
    positions = range(len(CORNERS))
    figure, (shift_axis, bow_axis, inl_axis) = plt.subplots(1, 3, figsize=(13, 4.6))

    # Draw each variant in its own colour, the five-booster chains dashed
    for index, variant in enumerate(variants):
        style = {"color": f"C{index}", "linestyle": "--" if variant.startswith("b5") else "-", "linewidth": 1}
        for k, marker in MARKERS.items():
            shift_axis.plot(positions, series(probes, variant, "simulated_mv", k=k), marker=marker, **style)
        bow_axis.plot(positions, series(probes, variant, "bow_lsb", k="32"), marker="o", label=variant, **style)
        inl_axis.plot(positions, series(transfer, variant, "inl6_max_lsb"), marker="^", **style)
        inl_axis.plot(positions, series(transfer, variant, "inl6_min_lsb"), marker="v", **style)

    for limit in (KEEP_LIMIT_LSB, -KEEP_LIMIT_LSB):
        inl_axis.axhline(limit, color="orange", linewidth=0.8, linestyle=":")
    for axis in (shift_axis, bow_axis):
        axis.axhline(0, color="grey", linewidth=0.6)
    shift_axis.set_title("VT_k - VM_k at k = 1 (v), 32 (o), 63 (^)", fontsize=9)
    shift_axis.set_ylabel("mV")
    bow_axis.set_title("shift change against tt left by the endpoint fit, k = 32", fontsize=9)
    bow_axis.set_ylabel("LSB")
    inl_axis.set_title("INL extremes of the transfer bench, with the 0.40 LSB rule", fontsize=9)
    inl_axis.set_ylabel("LSB")
    for axis in (shift_axis, bow_axis, inl_axis):
        axis.set_xticks(list(positions), CORNER_LABELS)
        axis.set_xlabel("corner (process, degrees C)")
        axis.grid(alpha=0.3)
    figure.legend(*bow_axis.get_legend_handles_labels(), loc="lower center", ncol=len(variants), fontsize=8)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Threshold shift and INL of each booster variant against corner.")
    parser.add_argument("--folder", default="build/booster")
    parser.add_argument("--out", default="build/booster/booster.png")
    arguments = parser.parse_args()
    try:
        plot(arguments.folder, arguments.out)
    except (FileNotFoundError, ValueError) as error:
        print(f"plot_booster: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
