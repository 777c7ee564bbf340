#!/usr/bin/env python3
# Mismatch study plot

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch_study as study  # noqa: E402

COLUMNS = ("k", "sigma_mv", "hand_vt_mv", "hand_all_mv", "dnl_sigma_lsb")


def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise study.StudyError(f"no {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise study.StudyError(f"{path} holds no rows")
    absent = [column for column in columns if column not in rows[0]]
    if absent:
        raise study.StudyError(f"{path} lacks {', '.join(absent)}")
    return rows


def number(row, column, path):
    try:
        return float(row[column])
    except (TypeError, ValueError):
        raise study.StudyError(f"{path}: unparsed {column} {row[column]!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot sigma(VT_k) and sigma(DNL_k) of each mismatch candidate.")
    parser.add_argument("--out", default="build/mismatch", help="the study's run folder")
    parser.add_argument("--png", default="doc/study_mismatch.png", help="picture to write")
    arguments = parser.parse_args(argv)
    out = study.ROOT / arguments.out

    try:
        summary = read_rows(out / "summary.csv", ("candidate", "area_um2", "v_lo", "v_hi", "lsb_mv"))
        figure, (left, right) = plt.subplots(1, 2, figsize=(11, 5))
        for index, result in enumerate(summary):
            colour = f"C{index}"
            path = out / result["candidate"] / "sigma.csv"
            rows = read_rows(path, COLUMNS)
            k = [number(row, "k", path) for row in rows]
            label = (f"{float(result['area_um2']):g} µm², {float(result['v_lo']):.2f} V to "
                     f"{float(result['v_hi']):.2f} V")

            # Draw the simulated spread and the hand points of each candidate
            left.plot(k, [number(row, "sigma_mv", path) for row in rows], color=colour, lw=1.2, label=label)
            # Spread the hand points sideways so that the candidates do not hide one another
            hand = [rows[code - 1] for code in study.HAND_CODES]
            offset = 0.5 * (index - (len(summary) - 1) / 2)
            at = [code + offset for code in study.HAND_CODES]
            left.plot(at, [number(row, "hand_vt_mv", path) for row in hand], "o", mfc="none", color=colour, ms=6)
            left.plot(at, [number(row, "hand_all_mv", path) for row in hand], "s", color=colour, ms=4)
            codes = [row for row in rows if row["dnl_sigma_lsb"]]
            right.plot([number(row, "k", path) for row in codes],
                       [number(row, "dnl_sigma_lsb", path) for row in codes], color=colour, lw=1.2)
    except study.StudyError as error:
        print(f"plot_mismatch: {error}", file=sys.stderr)
        return 1

    # Mark the rule and the row's own share on the DNL panel
    room = study.required_room()
    right.axhline(-study.MISSING_DNL_LSB / room, color="k", ls="--", lw=0.8,
                  label=f"rule, {-study.MISSING_DNL_LSB / room:.2f} LSB")
    row = study.required_room(study.FRACTION_MIN)
    right.axhline(-study.MISSING_DNL_LSB / row, color="k", ls=":", lw=0.8,
                  label=f"share 0.9 at equal sigma, {-study.MISSING_DNL_LSB / row:.2f} LSB")
    left.plot([], [], "o", mfc="none", color="0.3", label="Pelgrom, Vt terms")
    left.plot([], [], "s", color="0.3", label="Pelgrom, Vt and beta terms")
    left.set(xlabel="k", ylabel="σ(VT_k) (mV)", title="Threshold spread, 40 samples at tt", xlim=(-1, 66))
    right.set(xlabel="code k", ylabel="σ(DNL_k) (LSB)", title="DNL spread, 40 samples at tt", xlim=(0, 63))
    left.set_ylim(bottom=0)
    right.set_ylim(bottom=0)
    left.grid(alpha=0.3)
    right.grid(alpha=0.3)
    figure.legend(*left.get_legend_handles_labels(), loc="lower left", ncol=4, fontsize=8, frameon=False)
    right.legend(fontsize=8, loc="lower right")
    figure.tight_layout(rect=(0, 0.12, 1, 1))
    png = study.ROOT / arguments.png
    figure.savefig(png, dpi=110)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
