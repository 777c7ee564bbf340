#!/usr/bin/env python3
# Pre-extraction figures of the bank

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_LABELS = {"tt": "tt 27 C", "ss_cold": "ss -40 C", "ss_hot": "ss 85 C", "ff_cold": "ff -40 C", "ff_hot": "ff 85 C"}

# Rows of the specification that the DC benches measure, with their limits as the datasheet
# states them
ROWS = (
    ("dnl6_max", "DNL, largest", "at most +0.5", "LSB", "{:+.3f}"),
    ("dnl6_min", "DNL, smallest", "at least -0.5", "LSB", "{:+.3f}"),
    ("inl6_max", "INL, largest", "at most +0.5", "LSB", "{:+.3f}"),
    ("inl6_min", "INL, smallest", "at least -0.5", "LSB", "{:+.3f}"),
    ("t_step", "step settling time", "at most 10", "ns", "{:.2f}"),
    ("t_wake", "wake-up time", "at most 20", "ns", "{:.2f}"),
    ("i_parked", "parked current", "at most 1", "uA", "{:.1e}"),
    ("i4_ratio", "4-bit current over 6-bit current", "at most 30", "%", "{:.2f}"),
    ("i6_active", "6-bit current (stretch)", "at most 12", "mA", "{:.3f}"),
    ("modes_active", "active output from its 6-bit threshold, bound", "at most 1", "LSB", "{:.3f}"),
    ("modes_parked", "highest parked output", "at most 0.33", "V", "{:.1e}"),
)

# Figures that gate nothing, read from each run's own log
FIGURES = (
    ("transfer", "lsb_mv", "LSB of the endpoint fit", "mV", "{:.3f}"),
    ("transfer", "missing_codes", "missing codes", "", "{:.0f}"),
    ("supply", "i4_ma", "4-bit current", "mA", "{:.3f}"),
    ("supply", "i6_peak_ma", "6-bit peak current", "mA", "{:.3f}"),
)

# Benches whose worst case is named beside the row's figure
CASES = (("step", "step case that sets it"), ("wake", "wake-up case that sets it"))

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PresimError(RuntimeError):
    pass


def read_values(path):
    """Row values of signoff's values.csv, as {row: {corner: value}} for the schematic."""
    path = Path(path)
    if not path.is_file():
        raise PresimError(f"no values file {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PresimError(f"{path}: header must hold row, where and value, found {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise PresimError(f"{path}:{number}: value {record['value']!r} of {record['row']} is not a number") from None
            corners = values.setdefault(record["row"], {})
            if record["where"] in corners:
                raise PresimError(f"{path}:{number}: {record['row']} at {record['where']} is given twice")
            corners[record["where"]] = value
    return values


def read_log_figures(folder):
    """Every `name = number` line of the logs in one run folder; a name printed twice with
    different values is refused."""
    folder = Path(folder)
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise PresimError(f"no log in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            name = match[1].lower()
            if name in figures and figures[name] != value:
                raise PresimError(f"{folder}: {name} is printed as {figures[name]} and as {value}")
            figures[name] = value
    return figures


def row_table(values):
    """Table rows: label, limit, unit and one formatted value per corner."""
    table = []
    for row, label, limit, unit, form in ROWS:
        corners = values.get(row)
        if corners is None:
            raise PresimError(f"row {row} has no value")
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise PresimError(f"row {row} has no value at {', '.join(missing)}")
        table.append((label, limit, unit, [form.format(corners[corner]) for corner in CORNERS]))
    return table


def figure_table(folder):
    table = []
    for bench, name, label, unit, form in FIGURES:
        cells = []
        for corner in CORNERS:
            figures = read_log_figures(Path(folder) / "spec" / bench / corner)
            if name not in figures:
                raise PresimError(f"{bench} at {corner} printed no {name}")
            cells.append(form.format(figures[name]))
        table.append((label, "", unit, cells))
    return table


def case_table(folder):
    """The slowest case of each timed bench at each corner, from its t_<case>_ns figures."""
    table = []
    for bench, label in CASES:
        cells = []
        for corner in CORNERS:
            figures = read_log_figures(Path(folder) / "spec" / bench / corner)
            cases = {name[2:-3]: value for name, value in figures.items()
                     if re.fullmatch(r"t_\w+_ns", name) and name != "t_valid_ns"}
            if not cases:
                raise PresimError(f"{bench} at {corner} printed no case times")
            slowest = max(cases, key=cases.get)
            cells.append(slowest.replace("_", " "))
        table.append((label, "", "", cells))
    return table


def thresholds(folder, corner):
    figures = read_log_figures(Path(folder) / "spec" / "transfer" / corner)
    found = {int(name[2:]): value for name, value in figures.items() if re.fullmatch(r"vt\d+", name)}
    if sorted(found) != list(range(1, 64)):
        raise PresimError(f"transfer at {corner} printed {len(found)} thresholds, not vt1 to vt63")
    return [found[k] for k in range(1, 64)]


def worst_corner(values):
    """Corner of the largest INL or DNL magnitude over the four linearity rows."""
    worst, where = -1.0, None
    for row in ("inl6_max", "inl6_min", "dnl6_max", "dnl6_min"):
        for corner in CORNERS:
            magnitude = abs(values[row][corner])
            if magnitude > worst:
                worst, where = magnitude, corner
    return where


def rst_table(table):
    header = ["Figure", "Limit", "Unit", *(CORNER_LABELS[c] for c in CORNERS)]
    rows = [header] + [[label, limit, unit, *cells] for label, limit, unit, cells in table]
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    rule = " ".join("=" * w for w in widths)
    lines = [rule, " ".join(c.ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return lines


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {done.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def plot(vt, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from linearity import linearity

    result = linearity(vt, count=63)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].step(range(1, 63), result.dnl, where="mid")
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(range(1, 64), result.inl, marker=".")
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code k")
    for axis in axes:
        axis.axhline(0.5, color="red", linewidth=0.8)
        axis.axhline(-0.5, color="red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"tiq_bank schematic, 6-bit mode, {CORNER_LABELS[corner]}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def full_table(values_path):
    """(table, corner of the worst linearity, its thresholds, run folder) of one signoff sim run."""
    folder = Path(values_path).parent.parent
    values = read_values(values_path)
    table = row_table(values) + figure_table(folder) + case_table(folder)
    corner = worst_corner(values)
    return table, corner, thresholds(folder, corner), folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff sim run on the schematic")
    parser.add_argument("--extracted-values", help="spec/values.csv of the same benches on the extracted-slice bank")
    parser.add_argument("--out", required=True, help="reStructuredText table to write")
    parser.add_argument("--plot", help="PNG of INL and DNL against code at the worst corner")
    args = parser.parse_args(argv)

    try:
        table, corner, vt, folder = full_table(args.values)
        extracted = full_table(args.extracted_values) if args.extracted_values else None
    except PresimError as error:
        print(f"presim: {error}", file=sys.stderr)
        return 1

    lines = [
        ".. Generated by bench/post/presim.py from make presim (signoff sim --schematic --samples 0,",
        f"   run folder {folder}) on {commit()}; do not edit.",
        "",
        "Schematic:",
        "",
        *rst_table(table),
        "",
    ]
    if extracted:
        lines += [
            f"Extracted-slice bank (run folder {extracted[3]}): every slice and the decoder extracted alone",
            "with wire resistance and capacitance and joined by the schematic's top cell, so it holds no",
            "wiring between the slices:",
            "",
            *rst_table(extracted[0]),
            "",
        ]
    Path(args.out).write_text("\n".join(lines))
    print(f"presim: wrote {args.out}; worst linearity at {corner}")
    if args.plot:
        plot(vt, corner, args.plot)
        print(f"presim: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
