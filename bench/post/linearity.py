#!/usr/bin/env python3
# Endpoint-fit linearity

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LIMIT_LSB = 0.5
MISSING_DNL_LSB = -0.9
COUNT = 63
FINE_STEP_MAX_MV = 0.5

WINDOW_ERROR = re.compile(r"^[ \t]*window error\b.*", re.I | re.M)
BRACKET_ERROR = re.compile(r"^[ \t]*bracket error\b.*", re.I | re.M)
BRACKET_OUTPUT = re.compile(r"\bt([1-9]\d*)\b")
STEP_LINE = re.compile(r"^[ \t]*fine_step_mv\b.*$", re.I | re.M)
STEP_VALUE = re.compile(r"fine_step_mv\s*=\s*(\S+)", re.I)
THRESHOLD_LINE = re.compile(r"^[ \t]*vt\w*\b.*$", re.I | re.M)
VALUE = re.compile(r"vt([1-9]\d*)\s*=\s*(\S+)", re.I)
NEVER = re.compile(r"vt([1-9]\d*) never crosses\b.*", re.I)


class LinearityError(ValueError):
    pass


@dataclass
class Extreme:
    value: float
    index: int


@dataclass
class Linearity:
    lsb: float
    dnl: np.ndarray
    inl: np.ndarray

    def dnl_min(self):
        return _least(self.dnl)

    def dnl_max(self):
        return _greatest(self.dnl)

    def inl_min(self):
        return _least(self.inl)

    def inl_max(self):
        return _greatest(self.inl)

    def inl_worst(self):
        return _greatest_magnitude(self.inl)

    def dnl_worst(self):
        return _greatest_magnitude(self.dnl)

    def passes(self, limit=LIMIT_LSB):
        return bool(np.all(np.abs(self.dnl) <= limit) and np.all(np.abs(self.inl) <= limit))


# Pick extremes with 1-based slice indices, first occurrence on a tie
def _least(values):
    position = int(np.argmin(values))
    return Extreme(float(values[position]), position + 1)


def _greatest(values):
    position = int(np.argmax(values))
    return Extreme(float(values[position]), position + 1)


def _greatest_magnitude(values):
    position = int(np.argmax(np.abs(values)))
    return Extreme(float(values[position]), position + 1)


def linearity(thresholds, count=None):
    """DNL and INL of thresholds VT_1..VT_n, taken in index order."""
    if thresholds is None:
        raise LinearityError("no thresholds")
    try:
        values = np.asarray(thresholds, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"thresholds are not numbers: {error}") from None
    if values.ndim != 1:
        raise LinearityError(f"thresholds must be one vector, got shape {values.shape}")
    if values.size < 3:
        raise LinearityError(f"need at least 3 thresholds, got {values.size}")
    if count is not None and values.size != count:
        raise LinearityError(f"expected {count} thresholds, got {values.size}")
    if not np.all(np.isfinite(values)):
        missing = [i + 1 for i in np.flatnonzero(~np.isfinite(values))]
        raise LinearityError(f"thresholds missing at k = {missing}")

    # Fit the line through the end thresholds
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise LinearityError(f"last threshold does not lie above the first (LSB {lsb:.6g} V)")

    dnl = np.diff(values) / lsb - 1.0
    inl = (values - values[0]) / lsb - np.arange(values.size)
    return Linearity(lsb=float(lsb), dnl=dnl, inl=inl)


def read_thresholds(text, count=COUNT):
    """VT_1..VT_count from the transfer bench's log, NaN where an output never crosses."""
    window = WINDOW_ERROR.search(text)
    if window:
        raise LinearityError(window[0].strip())

    # Name every output whose crossing the deck could not bracket
    brackets = [match[0].strip() for match in BRACKET_ERROR.finditer(text)]
    if brackets:
        outputs = [f"t{found[1]}" for found in map(BRACKET_OUTPUT.search, brackets) if found]
        more = f" ({len(brackets)} outputs: {', '.join(outputs)})" if len(brackets) > 1 else ""
        raise LinearityError(brackets[0] + more)

    values = {}
    for match in THRESHOLD_LINE.finditer(text):
        line = match[0].strip()
        value, never = VALUE.fullmatch(line), NEVER.fullmatch(line)
        if not (value or never):
            raise LinearityError(f"unreadable threshold line '{line}'")
        k = int((value or never)[1])
        if k > count:
            raise LinearityError(f"threshold vt{k} past the {count} outputs")
        if k in values:
            raise LinearityError(f"vt{k} printed twice")
        if never:
            values[k] = float("nan")
            continue
        try:
            values[k] = float(value[2])
        except ValueError:
            raise LinearityError(f"unreadable threshold line '{line}'") from None
        if not np.isfinite(values[k]):
            raise LinearityError(f"vt{k} is not a finite number ('{line}')")

    absent = [k for k in range(1, count + 1) if k not in values]
    if absent:
        raise LinearityError(f"{len(values)} of {count} thresholds in the log, vt{absent[0]} missing")

    # The end thresholds carry the fit, so they must cross
    for end in (1, count):
        if np.isnan(values[end]):
            raise LinearityError(f"window error: t{end} never crosses in the fine sweep")
    return np.array([values[k] for k in range(1, count + 1)])


def read_fine_step(text):
    """The step in mV within which the deck read each crossing, from its one fine_step_mv line."""
    lines = [match[0].strip() for match in STEP_LINE.finditer(text)]
    if not lines:
        raise LinearityError("no fine_step_mv line in the log")
    if len(lines) > 1:
        raise LinearityError("fine_step_mv printed twice")
    value = STEP_VALUE.fullmatch(lines[0])
    try:
        step = float(value[1]) if value else float("nan")
    except ValueError:
        step = float("nan")
    if not np.isfinite(step):
        raise LinearityError(f"unreadable fine step line '{lines[0]}'")
    if not 0 < step <= FINE_STEP_MAX_MV:
        raise LinearityError(f"fine step of {step:g} mV lies outside 0 to {FINE_STEP_MAX_MV} mV")
    return step


def transfer_figures(thresholds):
    """Figures of the transfer bench, and a note when DNL and INL cannot be given."""
    values = np.asarray(thresholds, dtype=float)
    never = [int(k) + 1 for k in np.flatnonzero(np.isnan(values))]
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise LinearityError(f"VT_{values.size} does not lie above VT_1 (LSB {lsb * 1e3:.4g} mV)")

    # Count each output that never crosses as one missing code, besides every narrow code
    dnl = np.diff(values) / lsb - 1.0
    narrow = int(np.sum(dnl[np.isfinite(dnl)] <= MISSING_DNL_LSB))
    missing = narrow + len(never)
    figures = {"lsb_mv": lsb * 1e3}

    # Leave DNL and INL out when an output never crosses, because its neighbouring codes have
    # no width, and extremes over the rest would let the missing code pass the DNL rows.
    note = None
    if never:
        listed = ", ".join(f"t{k}" for k in never)
        note = f"no DNL or INL figures: {listed} never crosses in the fine sweep"
    else:
        result = linearity(values)
        for name, extreme in (("dnl6_max", result.dnl_max()), ("dnl6_min", result.dnl_min()),
                              ("inl6_max", result.inl_max()), ("inl6_min", result.inl_min())):
            figures[f"{name}_lsb"] = extreme.value
            figures[f"{name}_code"] = extreme.index

    figures["missing_codes"] = missing
    figures["no_missing_codes"] = int(missing == 0)
    return figures, note


def main(arguments):
    if len(arguments) > 1:
        print("usage: linearity.py [run.log]", file=sys.stderr)
        return 1
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("linearity: no run.log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        print(f"linearity: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1

    try:
        figures, note = transfer_figures(read_thresholds(text))
        bound = read_fine_step(text) / 2
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    if note:
        print(f"linearity: {note}", file=sys.stderr)

    # A crossing lies between two fine points, and the reading is off by at most half their step
    figures["vt_bound_mv"] = bound
    figures["vt_bound_lsb"] = bound / figures["lsb_mv"]

    # Round the figures, so that a flat bank reads 0 and never -1e-16
    for name, value in figures.items():
        print(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {round(value, 6) + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
