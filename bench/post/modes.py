# Mode gating of the bank outputs

import math
import os
import sys
from pathlib import Path

MODES = (6, 5, 4, 3)
SLICES = range(1, 64)
COLUMNS = ["v-sweep", "v(vdd)"] + [f"v(t{k})" for k in SLICES]

# Reading of an active output that never crosses, far past the 1 LSB limit. The run's data are
# sound, so the row is missed rather than left unmeasured, and a line above the figures names the output.
NEVER_CROSSES = 1000.0

# Share of a grid step by which a point may sit off the 6-bit grid
GRID_SLACK = 1e-3


class Unreadable(Exception):
    pass


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


def read_sweep(path):
    """Return (vin, step, vdd, {k: outputs}) of one wrdata file of modes.sp, a uniform rising sweep."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Unreadable(f"cannot read {path.name} ({error.strerror})")
    if not lines or lines[0].split() != COLUMNS:
        raise Unreadable(f"{path.name} does not start with the header v-sweep v(vdd) v(t1) ... v(t63)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise Unreadable(f"{path.name} line {number} holds a word that is not a number")
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise Unreadable(f"{path.name} line {number} has {len(row)} values or a non-finite one, not {len(COLUMNS)} numbers")
        rows.append(row)

    if len(rows) < 2:
        raise Unreadable(f"{path.name} holds fewer than two sweep points")
    vin = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(vin, vin[1:])):
        raise Unreadable(f"{path.name} has a sweep that does not rise at every point")
    step = (vin[-1] - vin[0]) / (len(vin) - 1)
    if any(abs(later - earlier - step) > GRID_SLACK * step for earlier, later in zip(vin, vin[1:])):
        raise Unreadable(f"{path.name} has a sweep that is not uniform")
    vdd = sum(row[1] for row in rows) / len(rows)
    if vdd <= 0:
        raise Unreadable(f"{path.name} has VDD at {vdd} V")
    return vin, step, vdd, {k: [row[k + 1] for row in rows] for k in SLICES}


def grid_offset(path, vin, step, grid):
    """Index on the 6-bit grid of a lower mode's first point; the sweep must lie on that grid."""
    first, grid_step = grid[0], (grid[-1] - grid[0]) / (len(grid) - 1)
    offset = round((vin[0] - first) / grid_step)
    if (abs(step - grid_step) > GRID_SLACK * grid_step or abs(vin[0] - first - offset * grid_step) > GRID_SLACK * grid_step
            or offset < 0 or offset + len(vin) > len(grid)):
        raise Unreadable(f"{path.name} runs from {vin[0]:.6f} V in steps of {step * 1e3:.6f} mV, off the 6-bit grid")
    return offset


def rising_bracket(output, level):
    """Index of the first step that crosses level from below; None when there is none."""
    for index in range(len(output) - 1):
        if output[index] < level <= output[index + 1]:
            return index
    return None


def judge(folder):
    """Return the figures and the lines that name outputs which never cross."""
    sweeps = {bits: read_sweep(folder / f"modes{bits}.txt") for bits in MODES}
    grid, step = sweeps[6][0], sweeps[6][1]
    offsets = {bits: grid_offset(folder / f"modes{bits}.txt", sweeps[bits][0], sweeps[bits][1], grid)
               for bits in MODES}

    # Brackets of every active output, as indices on the 6-bit grid
    brackets = {}
    lines = []
    for bits in MODES:
        vin, _, vdd, outputs = sweeps[bits]
        for k in SLICES:
            if active(k, bits):
                index = rising_bracket(outputs[k], vdd / 2)
                brackets[bits, k] = None if index is None else offsets[bits] + index
                if index is None:
                    error = "window error: " if bits == 6 and k in (1, 63) else ""
                    lines.append(f"{error}{bits}-bit mode: t{k} never rises through VDD/2 "
                                 f"between {vin[0]:.3f} V and {vin[-1]:.3f} V")
    silent = [key for key, bracket in brackets.items() if bracket is None]

    # Highest parked output
    parked = (-math.inf, 0, 0)
    for bits in MODES:
        outputs = sweeps[bits][3]
        for k in SLICES:
            if not active(k, bits) and max(outputs[k]) > parked[0]:
                parked = (max(outputs[k]), bits, k)

    # Worst distance from the 6-bit thresholds. An output switches within microvolts, so each
    # crossing is known only to lie inside its grid step, and the figure is the farthest apart
    # that the two steps allow. A clean bank therefore reads one grid step.
    if silent:
        worst = (NEVER_CROSSES, *silent[0])
    else:
        _, _, vdd, outputs = sweeps[6]
        crossing = {k: grid[index] + (vdd / 2 - outputs[k][index]) * step / (outputs[k][index + 1] - outputs[k][index])
                    for k, index in ((1, brackets[6, 1]), (63, brackets[6, 63]))}
        lsb = (crossing[63] - crossing[1]) / 62
        if lsb <= 0:
            raise Unreadable(f"6-bit VT63 ({crossing[63]:.6f} V) is not above VT1 ({crossing[1]:.6f} V)")
        worst = (-math.inf, 0, 0)
        for bits in MODES[1:]:
            for k in SLICES:
                if active(k, bits):
                    distance = (abs(brackets[bits, k] - brackets[6, k]) + 1) * step / lsb
                    if distance > worst[0]:
                        worst = (distance, bits, k)

    figures = {"vt_error_lsb": worst[0], "vt_error_bits": worst[1], "vt_error_k": worst[2],
               "parked_max_v": parked[0], "parked_max_bits": parked[1], "parked_max_k": parked[2]}
    return figures, lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modes.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, lines = judge(Path(folder))
    except Unreadable as reason:
        print(f"modes.py: {reason}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
