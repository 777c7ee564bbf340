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


class Unreadable(Exception):
    pass


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


def read_sweep(path):
    """Return (vin, vdd, {k: outputs}) of one wrdata file of modes.sp."""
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
    vdd = sum(row[1] for row in rows) / len(rows)
    if vdd <= 0:
        raise Unreadable(f"{path.name} has VDD at {vdd} V")
    return vin, vdd, {k: [row[k + 1] for row in rows] for k in SLICES}


def rising_crossing(vin, output, level):
    """First crossing of level from below, linear between sweep points; None when there is none."""
    for index in range(len(vin) - 1):
        low, high = output[index], output[index + 1]
        if low < level <= high:
            return vin[index] + (level - low) * (vin[index + 1] - vin[index]) / (high - low)
    return None


def judge(folder):
    """Return the figures and the lines that name outputs which never cross."""
    sweeps = {bits: read_sweep(folder / f"modes{bits}.txt") for bits in MODES}

    # Crossings of every active output
    crossings = {}
    silent = []
    for bits in MODES:
        vin, vdd, outputs = sweeps[bits]
        for k in SLICES:
            if active(k, bits):
                crossings[bits, k] = rising_crossing(vin, outputs[k], vdd / 2)
                if crossings[bits, k] is None:
                    silent.append((bits, k))

    # Highest parked output
    parked = (-math.inf, 0, 0)
    for bits in MODES:
        _, _, outputs = sweeps[bits]
        for k in SLICES:
            if not active(k, bits) and max(outputs[k]) > parked[0]:
                parked = (max(outputs[k]), bits, k)

    # Worst distance from the 6-bit thresholds
    lines = []
    if silent:
        worst = (NEVER_CROSSES, *silent[0])
        for bits, k in silent:
            vin = sweeps[bits][0]
            lines.append(f"{bits}-bit mode: t{k} never rises through VDD/2 between {vin[0]:.3f} V and {vin[-1]:.3f} V")
    else:
        lsb = (crossings[6, 63] - crossings[6, 1]) / 62
        if lsb <= 0:
            raise Unreadable(f"6-bit VT63 ({crossings[6, 63]:.6f} V) is not above VT1 ({crossings[6, 1]:.6f} V)")
        worst = (-math.inf, 0, 0)
        for bits in MODES[1:]:
            for k in SLICES:
                if active(k, bits):
                    distance = abs(crossings[bits, k] - crossings[6, k]) / lsb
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
