#!/usr/bin/env python3
# Range study figure

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

KEEP_LIMIT_LSB = 0.40
BINDING_LIMIT_LSB = 0.5
CURRENT_LIMIT_MA = 12.0


def read_worst(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {path}, run range_study.py first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no candidates")
    return rows


def plot(worst_path, path):
    rows = read_worst(worst_path)
    figure, (axis, current_axis) = plt.subplots(1, 2, figsize=(11, 4.4))

    # Draw one line per range in order of L_c, broken where a candidate failed
    ranges = sorted({(row["v_lo_v"], row["v_hi_v"]) for row in rows}, key=lambda pair: float(pair[0]))
    for v_lo, v_hi in ranges:
        members = sorted((row for row in rows if (row["v_lo_v"], row["v_hi_v"]) == (v_lo, v_hi)),
                         key=lambda row: float(row["l_um"]))
        lengths = [float(row["l_um"]) for row in members]
        inl = [abs(float(row["worst_inl"])) if row["kept"] != "failed" else float("nan") for row in members]
        current = [float(row["i_worst_ma"]) if row["kept"] != "failed" else float("nan") for row in members]
        axis.plot(lengths, inl, "o-", label=f"{v_lo} V to {v_hi} V")
        current_axis.plot(lengths, current, "o-", label=f"{v_lo} V to {v_hi} V")

    failed = [row["candidate"] for row in rows if row["kept"] == "failed"]
    if failed:
        figure.suptitle(f"no reading (failed): {', '.join(failed)}", fontsize=8)
    axis.axhline(KEEP_LIMIT_LSB, color="orange", linewidth=0.8, linestyle="--", label=f"rule, {KEEP_LIMIT_LSB} LSB")
    axis.axhline(BINDING_LIMIT_LSB, color="red", linewidth=0.8, label=f"binding limit, {BINDING_LIMIT_LSB} LSB")
    axis.set_ylabel("worst |INL| over the five corners (LSB)")
    current_axis.axhline(CURRENT_LIMIT_MA, color="orange", linewidth=0.8, linestyle="--",
                         label=f"rule, {CURRENT_LIMIT_MA:g} mA")
    current_axis.set_yscale("log")
    current_axis.set_ylabel("6-bit current, highest of the five corners (mA)")
    for each in (axis, current_axis):
        each.set_xlabel("comparator length L_c (um), smaller device at 4.5 um2")
        each.grid(alpha=0.3)
        each.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Worst |INL| and supply current of each candidate against L_c.")
    parser.add_argument("--worst", default="build/range/worst.csv")
    parser.add_argument("--out", default="build/range/range_inl.png")
    arguments = parser.parse_args()
    plot(arguments.worst, arguments.out)
    print(f"wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
