#!/usr/bin/env python3
# Settling time of the bank outputs

import logging
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

try:
    from spicelib import RawRead
except ImportError:
    RawRead = None

COUNT = 63
OUTPUTS = tuple(f"v(t{k})" for k in range(1, COUNT + 1))
LOW_BAND = 0.1
HIGH_BAND = 0.9
RAMP_NS = 0.1
EDGE_TOLERANCE_NS = 0.3

# Read the level before an edge this far ahead of its scheduled start, past the edge tolerance
BEFORE_NS = 0.5

# Least control swing that counts as an edge, well under a one-code step
EDGE_MIN_V = 1e-3

# Largest wander of a source that counts as flat. An ideal source holds its level exactly.
FLAT_V = 1e-4

# Least distance of the held input from a threshold for the expected code to be decided
MARGIN_V = 1e-3

THRESHOLD_LINE = re.compile(r"^[ \t]*vt\w*\b.*$", re.I | re.M)
THRESHOLD = re.compile(r"vt([1-9]\d*)\s*=\s*(\S+)", re.I)
PRE_PASS_ERROR = re.compile(r"^[ \t]*pre-pass error\b.*$", re.I | re.M)


class SettleError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    start: float
    end: float
    rising: bool
    controls: tuple
    held: tuple = ()


def _step(name, start, rising):
    return Case(name, start, start + 40, rising, ("v(src)",))


def _wake(name, start, controls, held):
    return Case(name, start, start + 40, True, controls, held)


SCHEDULES = {
    "step": (
        _step("fs_up", 2, True), _step("fs_down", 42, False),
        _step("up2", 102, True), _step("down2", 142, False),
        _step("up32", 202, True), _step("down32", 242, False),
        _step("up62", 302, True), _step("down62", 342, False),
    ),
    "wake": (
        _wake("en2", 15, ("v(en)",), ("v(r1)", "v(r0)")),
        _wake("en32", 75, ("v(en)",), ("v(r1)", "v(r0)")),
        _wake("en62", 135, ("v(en)",), ("v(r1)", "v(r0)")),
        _wake("mode2", 205, ("v(r1)", "v(r0)"), ("v(en)",)),
        _wake("mode32", 275, ("v(r1)", "v(r0)"), ("v(en)",)),
        _wake("mode62", 345, ("v(r1)", "v(r0)"), ("v(en)",)),
    ),
}


@dataclass
class Settling:
    case: str
    time_ns: float
    k: int


def read_thresholds(text, count=COUNT):
    """VT_1..VT_count of the pre-pass from the deck's log."""
    error = PRE_PASS_ERROR.search(text)
    if error:
        raise SettleError(error[0].strip())

    values = {}
    for match in THRESHOLD_LINE.finditer(text):
        line = match[0].strip()
        found = THRESHOLD.fullmatch(line)
        if not found:
            raise SettleError(f"unreadable threshold line '{line}' in run.log")
        k = int(found[1])
        if k > count:
            raise SettleError(f"threshold vt{k} in run.log lies past the {count} outputs")
        if k in values:
            raise SettleError(f"vt{k} is printed twice in run.log")
        try:
            values[k] = float(found[2])
        except ValueError:
            raise SettleError(f"unreadable threshold line '{line}' in run.log") from None
        if not np.isfinite(values[k]):
            raise SettleError(f"vt{k} is not a finite number in run.log ('{line}')")

    absent = [k for k in range(1, count + 1) if k not in values]
    if absent:
        raise SettleError(f"{len(values)} of {count} thresholds in run.log, vt{absent[0]} missing")
    return np.array([values[k] for k in range(1, count + 1)])


def read_raw(path, names):
    """Time in ns and the named vectors of a transient raw file."""
    if RawRead is None:
        raise SettleError("spicelib is not installed for this python3 (see requirements.txt)")

    # Silence spicelib's warnings, so that a refusal stays on one line
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    if not path.is_file():
        raise SettleError(f"no raw file {path.name}")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise SettleError(f"cannot read {path.name}: it holds {raw.get_nr_plots()} plots, not one transient")
        traces = raw.get_trace_names()
        if not traces or traces[0].lower() != "time":
            raise SettleError(f"{path.name} is not a transient (its axis is {traces[:1]})")
        lower = {trace.lower(): trace for trace in traces}
        absent = [name for name in names if name not in lower]
        if absent:
            raise SettleError(f"{path.name} has no vector {absent[0]}")
        time = np.asarray(raw.get_trace(traces[0]).get_wave(0), dtype=float) * 1e9
        vectors = {name: np.asarray(raw.get_trace(lower[name]).get_wave(0), dtype=float) for name in names}
    except SettleError:
        raise
    except Exception as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise SettleError(f"cannot read {path.name}: {reason}") from None

    # Check the values and the time axis
    if time.size < 2:
        raise SettleError(f"{path.name} holds {time.size} time points")
    if not np.all(np.isfinite(time)):
        raise SettleError(f"{path.name} has a non-finite time")
    for name, values in vectors.items():
        if values.shape != time.shape:
            raise SettleError(f"{path.name}: {name} has {values.size} points, time {time.size}")
        if not np.all(np.isfinite(values)):
            raise SettleError(f"{path.name}: {name} holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise SettleError(f"{path.name}: time does not rise after {time[index]:.6f} ns")
    return time, vectors


def _crossings(time, values, level, rising):
    """Times at which values pass level in the given sense, linear between points."""
    below = values < level if rising else values > level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _edge(case, name, time, values):
    """The 50 % time of one control's scheduled edge."""
    before = float(np.interp(case.start - BEFORE_NS, time, values))
    after = float(np.interp(case.end, time, values))
    sense = "rise" if case.rising else "fall"
    swing = after - before if case.rising else before - after
    if swing < EDGE_MIN_V:
        raise SettleError(f"schedule mismatch in {case.name}: {name} goes from {before:.4f} V to {after:.4f} V, "
                          f"but must {sense} at {case.start:g} ns")

    # Take the first crossing from the level before the edge
    span = (time >= case.start - BEFORE_NS) & (time <= case.end)
    window = np.concatenate(([case.start - BEFORE_NS], time[span], [case.end]))
    levels = np.concatenate(([before], values[span], [after]))
    crossings = _crossings(window, levels, (before + after) / 2, case.rising)
    if crossings.size == 0 or abs(crossings[0] - case.start) > EDGE_TOLERANCE_NS:
        found = f"at {crossings[0]:.4f} ns" if crossings.size else "nowhere"
        raise SettleError(f"schedule mismatch in {case.name}: {name} must {sense} at {case.start:g} ns, "
                          f"its 50 % crossing lies {found}")
    return float(crossings[0])


def _check_flat(case, name, time, values, begin):
    span = (time >= begin) & (time <= case.end)
    levels = np.concatenate(([np.interp(begin, time, values)], values[span], [np.interp(case.end, time, values)]))
    wander = levels.max() - levels.min()
    if wander > FLAT_V:
        raise SettleError(f"schedule mismatch in {case.name}: {name} moves by {wander * 1e3:.3f} mV "
                          f"between {begin:.4f} ns and {case.end:g} ns")


def settle(case, time, vectors, thresholds, vdd):
    """Settling of one case from its control's 50 % crossing."""
    if time[0] > case.start - BEFORE_NS or time[-1] < case.end - 1e-3:
        raise SettleError(f"the raw file spans {time[0]:g} ns to {time[-1]:.4f} ns, "
                          f"short of case {case.name} ({case.start:g} ns to {case.end:g} ns)")

    # Time the case from its first control, and check that nothing moves after the edge
    t50 = [_edge(case, name, time, vectors[name]) for name in case.controls][0]
    begin = t50 + RAMP_NS / 2
    for name in dict.fromkeys(("v(src)",) + case.controls + case.held):
        _check_flat(case, name, time, vectors[name], begin)
    for name in case.held:
        level = float(np.interp(case.end, time, vectors[name]))
        if level < HIGH_BAND * vdd:
            raise SettleError(f"schedule mismatch in {case.name}: {name} sits at {level:.4f} V, not high")

    # Expect every output above its threshold high
    source = float(np.interp(case.end, time, vectors["v(src)"]))
    nearest = int(np.argmin(np.abs(thresholds - source)))
    if abs(thresholds[nearest] - source) < MARGIN_V:
        raise SettleError(f"{case.name}: v(src) at {source:.4f} V lies within {MARGIN_V * 1e3:g} mV of "
                          f"vt{nearest + 1}, so the expected level of t{nearest + 1} is undecided")
    high = source > thresholds

    # Sample every output from t50 to the window end
    span = (time > t50) & (time < case.end)
    window = np.concatenate(([t50], time[span], [case.end]))
    outputs = np.array([np.concatenate(([np.interp(t50, time, vectors[name])], vectors[name][span],
                                        [np.interp(case.end, time, vectors[name])])) for name in OUTPUTS])
    low_edge, high_edge = LOW_BAND * vdd, HIGH_BAND * vdd
    outside = np.where(high[:, None], outputs <= high_edge, outputs >= low_edge)

    # Refuse a case that moves nothing and outputs that end outside their band
    if not outside[:, 0].any():
        raise SettleError(f"{case.name} moves nothing: every output is inside its band at the 50 % crossing "
                          f"({t50:.4f} ns)")
    late = np.flatnonzero(outside[:, -1])
    if late.size:
        k = int(late[0])
        level = outputs[k, -1]
        expected = "high" if high[k] else "low"
        opposite = level < low_edge if high[k] else level > high_edge
        more = f" (and {late.size - 1} more outputs)" if late.size > 1 else ""
        if opposite:
            raise SettleError(f"{case.name}: wrong final code, t{k + 1} reads {level:.4f} V at {case.end:g} ns "
                              f"but must be {expected}{more}")
        raise SettleError(f"{case.name}: t{k + 1} never settles, {level:.4f} V at {case.end:g} ns, "
                          f"expected {expected}{more}")

    # Interpolate each output's last exit to its band edge
    worst = Settling(case.name, -np.inf, 0)
    for k in np.flatnonzero(outside.any(axis=1)):
        last = int(np.flatnonzero(outside[k])[-1])
        edge = high_edge if high[k] else low_edge
        first, second = outputs[k, last], outputs[k, last + 1]
        moment = window[last] + (edge - first) * (window[last + 1] - window[last]) / (second - first)
        if moment - t50 > worst.time_ns:
            worst = Settling(case.name, float(moment - t50), int(k) + 1)
    return worst


def judge(schedule, folder):
    """Settling of every case of a schedule from the run folder."""
    cases = SCHEDULES[schedule]
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise SettleError(f"cannot read run.log ({error.strerror})")
    thresholds = read_thresholds(text)

    controls = sorted({name for case in cases for name in case.controls + case.held} - {"v(src)"})
    time, vectors = read_raw(folder / f"{schedule}.raw", ["v(src)", "v(vdd)", *controls, *OUTPUTS])

    # Read VDD from the raw file's own supply
    supply = vectors["v(vdd)"]
    if supply.max() - supply.min() > FLAT_V or supply.min() <= 0:
        raise SettleError(f"v(vdd) is not a steady positive supply ({supply.min():.4f} V to {supply.max():.4f} V)")
    vdd = float(np.median(supply))

    return [settle(case, time, vectors, thresholds, vdd) for case in cases]


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in SCHEDULES:
        print("usage: settle.py step|wake", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        results = judge(arguments[0], Path(folder))
    except SettleError as reason:
        print(f"settle.py: {reason}", file=sys.stderr)
        return 1

    # Print every case, then the worst, first in schedule order on a tie
    for result in results:
        print(f"t_{result.case}_ns = {result.time_ns:.4f}")
    worst = max(results, key=lambda result: result.time_ns)
    print(f"t_valid_ns = {worst.time_ns:.4f}")
    print(f"worst case {worst.case} at t{worst.k}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
