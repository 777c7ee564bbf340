#!/usr/bin/env python3
# Skew study figures

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import bank  # noqa: E402
import squarelaw  # noqa: E402
from post.linearity import LIMIT_LSB, linearity  # noqa: E402

CLAIM_RATIO = 1.1 / 0.9


def read_summary(folder):
    path = Path(folder) / "summary.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no summary in {folder}, run corners.py first")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def read_thresholds(folder, name):
    return bank.read_thresholds(Path(folder) / name / "vt.csv")


def label(row):
    supply = "" if row["vdd_v"] == "3.3" else f" {float(row['vdd_v']):.1f} V"
    return f"{row['corner'].split('_')[0]} {row['temp_c']} C{supply}"


def plot_inl(summary, folder, path):
    figure, axes = plt.subplots(1, 2, figsize=(11, 4.2), sharey=True)
    panels = [("signoff and skew corners at 3.3 V", ("signoff", "skew")), ("supply corners", ("supply", "high"))]
    k = np.arange(1, bank.COUNT + 1)
    for axis, (title, groups) in zip(axes, panels):
        for row in summary:
            if row["group"] not in groups:
                continue
            inl = linearity(read_thresholds(folder, row["corner"]), count=bank.COUNT).inl
            style = "-" if row["group"] in ("signoff", "supply") else "--"
            axis.plot(k, inl, style, linewidth=1.2, label=label(row))
        for limit in (-LIMIT_LSB, LIMIT_LSB):
            axis.axhline(limit, color="red", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("slice k")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, ncol=2)
    axes[0].set_ylabel("INL (LSB, endpoint fit)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_square_law(summary, sizing_path, path):
    targets = bank.read_sizing(sizing_path).targets
    tt = next(row for row in summary if row["corner"] == "tt_27")
    sizing = (bank.VDD, float(tt["vtn_v"]), float(tt["vtp_v"]))
    change = np.linspace(0.8, 1.3, 101)
    model = [linearity(squarelaw.moved_thresholds(targets, sizing, sizing, c)).inl_worst().value for c in change]
    claim = linearity(squarelaw.moved_thresholds(targets, (3.3, 0.7, 0.7), (3.3, 0.7, 0.7), CLAIM_RATIO))

    figure, axis = plt.subplots(figsize=(6.4, 4.4))
    axis.plot(change, model, color="gray", label="square law, tt thresholds")
    axis.plot([CLAIM_RATIO], [claim.inl_worst().value], "kx", markersize=9, label="case as stated (bn +10 %, bp -10 %)")
    for group, marker in (("signoff", "o"), ("skew", "s")):
        rows = [row for row in summary if row["group"] == group]
        axis.plot([float(row["beta_ratio_rel"]) for row in rows], [float(row["inl_worst"]) for row in rows],
                  marker, linestyle="none", label=f"simulated, {group} corners at 3.3 V")
        for row in rows:
            axis.annotate(label(row), (float(row["beta_ratio_rel"]), float(row["inl_worst"])), fontsize=6,
                          xytext=(3, 3), textcoords="offset points")
    for limit in (-LIMIT_LSB, LIMIT_LSB):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xlabel("fitted bn/bp relative to tt 27 C")
    axis.set_ylabel("worst INL (LSB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_alternatives(banks, path):
    figure, axis = plt.subplots(figsize=(11, 4.2))
    names = [row["corner"] for row in banks[0][1]]
    position = np.arange(len(names))
    width = 0.8 / len(banks)
    for index, (name, summary) in enumerate(banks):
        worst = {row["corner"]: abs(float(row["inl_worst"])) for row in summary}
        axis.bar(position + (index - (len(banks) - 1) / 2) * width, [worst.get(n, np.nan) for n in names], width, label=name)
    axis.axhline(LIMIT_LSB, color="red", linewidth=0.8)
    axis.set_xticks(position, [label(row) for row in banks[0][1]], rotation=60, ha="right", fontsize=7)
    axis.set_ylabel("worst |INL| (LSB)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Figures of the skew study.")
    parser.add_argument("--corners", default="build/skew/corners")
    parser.add_argument("--sizing", help="sizing table of the bank (default: sizing.csv in the corners folder)")
    parser.add_argument("--label", default="committed design point", help="name of the bank in the comparison")
    parser.add_argument("--alternative", action="append", default=[], metavar="LABEL=FOLDER",
                        help="corners folder of another bank, repeatable")
    parser.add_argument("--out", default="build/skew/fig")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = read_summary(arguments.corners)

    # Draw INL against slice index
    plot_inl(summary, arguments.corners, out / "skew_inl.png")
    print(f"wrote {out / 'skew_inl.png'}", flush=True)

    # Draw worst INL against the fitted beta ratio
    plot_square_law(summary, arguments.sizing or Path(arguments.corners) / "sizing.csv", out / "skew_square_law.png")
    print(f"wrote {out / 'skew_square_law.png'}", flush=True)

    # Compare banks when alternatives are given
    if arguments.alternative:
        banks = [(arguments.label, summary)]
        for item in arguments.alternative:
            name, _, folder = item.partition("=")
            if not folder:
                raise SystemExit(f"alternative must be LABEL=FOLDER, got {item}")
            banks.append((name, read_summary(folder)))
        plot_alternatives(banks, out / "skew_alternatives.png")
        print(f"wrote {out / 'skew_alternatives.png'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
