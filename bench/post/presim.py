#!/usr/bin/env python3
# Pre-extraction figures of the bank

import argparse
import csv
import math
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

# The transfer's short form reads each crossing on a 0.5 mV grid. Both runs of a comparison must
# use it, because the long form's bisection would show its own reading error as a shift.
SHORT_FORM_BOUND_MV = 0.25

LINEARITY_ROWS = ("dnl6_max", "dnl6_min", "inl6_max", "inl6_min")
TIMED_ROWS = (("t_step", "step settling time"), ("t_wake", "wake-up time"))

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PresimError(RuntimeError):
    pass


def read_values(path):
    """Row values of signoff's values.csv, as {row: {corner: value}} for the schematic."""
    path = Path(path)
    if not path.is_file():
        raise PresimError(f"no values file {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise PresimError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    values = {}
    reader = csv.DictReader(text.splitlines())
    try:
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
    except csv.Error as error:
        raise PresimError(f"{path}:{reader.line_num}: {error}") from None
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
    absent = [row for row, *_ in ROWS if row not in values]
    if len(absent) == 1:
        raise PresimError(f"row {absent[0]} has no value")
    if absent:
        raise PresimError(f"rows {', '.join(absent[:-1])} and {absent[-1]} have no value")
    table = []
    for row, label, limit, unit, form in ROWS:
        corners = values[row]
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
        missing = [f"vt{k}" for k in range(1, 64) if k not in found]
        named = f", {missing[0]} missing" if missing else ""
        raise PresimError(f"transfer at {corner} printed {len(found)} thresholds, not vt1 to vt63{named}")
    unread = [k for k in range(1, 64) if not math.isfinite(found[k])]
    if unread:
        raise PresimError(f"transfer at {corner} printed vt{unread[0]} = {found[unread[0]]}")
    return [found[k] for k in range(1, 64)]


def short_form_bound(folder):
    """The transfer's bound on each threshold in mV, which must be the short form's at every corner."""
    for corner in CORNERS:
        figures = read_log_figures(Path(folder) / "spec" / "transfer" / corner)
        if "vt_bound_mv" not in figures:
            raise PresimError(f"transfer at {corner} printed no vt_bound_mv")
        if figures["vt_bound_mv"] != SHORT_FORM_BOUND_MV:
            raise PresimError(f"transfer at {corner} read its thresholds within {figures['vt_bound_mv']:g} mV, "
                              f"not the short form's {SHORT_FORM_BOUND_MV:g} mV")
    return SHORT_FORM_BOUND_MV


def row_value(values, row, corner):
    if corner not in values.get(row, {}):
        raise PresimError(f"row {row} has no value at {corner}")
    return values[row][corner]


def largest_shift(laid_out, schematic):
    """(shift in mV, k) of the threshold that moved most, laid out less schematic; the lowest k on a tie."""
    shifts = [1e3 * (moved - drawn) for moved, drawn in zip(laid_out, schematic)]
    position = max(range(len(shifts)), key=lambda index: abs(shifts[index]))
    return shifts[position], position + 1


def mean_shift(laid_out, schematic):
    return 1e3 * sum(moved - drawn for moved, drawn in zip(laid_out, schematic)) / len(laid_out)


def comparison_table(laid_out, schematic):
    """Rows of label, unit and cells per corner; each run is (folder, values)."""
    (laid_folder, laid_values), (schematic_folder, schematic_values) = laid_out, schematic
    largest, mean = [], []
    for corner in CORNERS:
        moved = in_run("laid-out", laid_folder, thresholds, laid_folder, corner)
        drawn = in_run("schematic", schematic_folder, thresholds, schematic_folder, corner)
        shift, k = largest_shift(moved, drawn)
        largest.append(f"{shift:+.3f} ({k})")
        mean.append(f"{mean_shift(moved, drawn):+.3f}")
    table = [("largest VT_k shift (k)", "mV", largest), ("mean VT_k shift", "mV", mean)]

    # Pair a row's values in the two runs
    def pair(row, corner):
        return (in_run("laid-out", laid_folder, row_value, laid_values, row, corner),
                in_run("schematic", schematic_folder, row_value, schematic_values, row, corner))

    for row, label, *_ in ROWS:
        if row in LINEARITY_ROWS:
            cells = [f"{moved - drawn:+.3f}" for moved, drawn in (pair(row, corner) for corner in CORNERS)]
            table.append((f"{label}, change", "LSB", cells))
    for row, label in TIMED_ROWS:
        times = [pair(row, corner) for corner in CORNERS]
        table.append((f"{label}, laid out", "ns", [f"{moved:.2f}" for moved, _ in times]))
        table.append((f"{label}, schematic", "ns", [f"{drawn:.2f}" for _, drawn in times]))
        table.append((f"{label}, difference", "ns", [f"{moved - drawn:+.2f}" for moved, drawn in times]))
    return table


def in_run(name, folder, work, *arguments):
    """Call work, naming the run in any error it raises."""
    try:
        return work(*arguments)
    except PresimError as error:
        raise PresimError(f"{name} run {folder}: {error}") from None


def worst_corner(values):
    """Corner of the largest INL or DNL magnitude over the four linearity rows."""
    worst, where = -1.0, None
    for row in ("inl6_max", "inl6_min", "dnl6_max", "dnl6_min"):
        for corner in CORNERS:
            magnitude = abs(values[row][corner])
            if magnitude > worst:
                worst, where = magnitude, corner
    return where


def rst_table(table, header=("Figure", "Limit", "Unit")):
    header = [*header, *(CORNER_LABELS[c] for c in CORNERS)]
    rows = [header] + [[*fixed, *cells] for *fixed, cells in table]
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


def plot(vt, corner, path, netlist="schematic"):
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
    axes[0].set_title(f"tiq_bank {netlist}, 6-bit mode, {CORNER_LABELS[corner]}")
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


def presim_page(args):
    table, corner, vt, folder = full_table(args.values)
    extracted = full_table(args.extracted_values) if args.extracted_values else None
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
    return lines, corner, vt, "schematic"


def postsim_page(args):
    laid_folder = Path(args.laid_out_values).parent.parent
    schematic_folder = Path(args.values).parent.parent
    table, corner, vt, _ = in_run("laid-out", laid_folder, full_table, args.laid_out_values)
    bound = in_run("laid-out", laid_folder, short_form_bound, laid_folder)
    in_run("schematic", schematic_folder, short_form_bound, schematic_folder)
    schematic_values = in_run("schematic", schematic_folder, read_values, args.values)
    laid_values = in_run("laid-out", laid_folder, read_values, args.laid_out_values)
    comparison = comparison_table((laid_folder, laid_values), (schematic_folder, schematic_values))
    lines = [
        ".. Generated by bench/post/presim.py from make postsim (signoff sim --schematic --samples 0,",
        f"   run folder {laid_folder} on the bank's rc extraction and run folder {schematic_folder}",
        f"   on its schematic) on {commit()}; do not edit. Both runs read the transfer in its short",
        f"   form, every threshold within {bound:g} mV.",
        "",
        f"Laid-out bank (run folder {laid_folder}): the whole bank extracted from its layout with wire",
        "resistance and capacitance:",
        "",
        *rst_table(table),
        "",
        f"Laid-out bank against the schematic (run folder {schematic_folder}). A shift or a change is",
        "the laid-out figure less the schematic one, and k is the threshold that moved most:",
        "",
        *rst_table(comparison, header=("Figure", "Unit")),
        "",
    ]
    return lines, corner, vt, "laid out"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff sim run on the schematic")
    others = parser.add_mutually_exclusive_group()
    others.add_argument("--extracted-values", help="spec/values.csv of the same benches on the extracted-slice bank")
    others.add_argument("--laid-out-values",
                        help="spec/values.csv of the same benches on the laid-out bank, both runs with the transfer's short form")
    parser.add_argument("--out", required=True, help="reStructuredText table to write")
    parser.add_argument("--plot", help="PNG of INL and DNL against code at the worst corner")
    args = parser.parse_args(argv)

    try:
        lines, corner, vt, netlist = postsim_page(args) if args.laid_out_values else presim_page(args)
    except PresimError as error:
        print(f"presim: {error}", file=sys.stderr)
        return 1

    Path(args.out).write_text("\n".join(lines))
    print(f"presim: wrote {args.out}; worst linearity at {corner}")
    if args.plot:
        plot(vt, corner, args.plot, netlist)
        print(f"presim: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
