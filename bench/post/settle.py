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
STEP_WINDOW_NS = 20
WAKE_WINDOW_NS = 40

# Thresholds that the decks read exactly, because the levels are placed from them
EXACT = (1, 2, 3, 31, 32, 33, 61, 62, 63)

# Read the level before an edge this far ahead of its scheduled start, past the edge tolerance
BEFORE_NS = 0.5

# Least control swing that counts as an edge, well under a one-code step
EDGE_MIN_V = 1e-3

# Largest wander of a source that counts as flat. An ideal source holds its level exactly.
FLAT_V = 1e-4

# Least distance of the held input from a threshold, past that reading's own bound, for the
# expected level of an output to be decided
MARGIN_V = 1e-3

READING_LINE = re.compile(r"^[ \t]*(?:vt|bound|coarse)\w*\b.*$", re.I | re.M)
READING = re.compile(r"(vt|bound|coarse)(?:([1-9]\d*)|(_bound))\s*=\s*(\S+)", re.I)
DECK_ERROR = re.compile(r"^[ \t]*(?:threshold|level) error\b.*$", re.I | re.M)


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
    return Case(name, start, start + STEP_WINDOW_NS, rising, ("v(src)",))


def _wake(name, start, controls, held):
    return Case(name, start, start + WAKE_WINDOW_NS, True, controls, held)


EN = (("v(en)",), ("v(r1)", "v(r0)"))
MODE = (("v(r1)", "v(r0)"), ("v(en)",))

SCHEDULES = {
    "step": (
        _step("fs_up", 2, True), _step("down62", 32, False),
        _step("up62", 52, True), _step("fs_down", 82, False),
        _step("up2", 112, True), _step("down2", 132, False),
        _step("up32", 162, True), _step("down32", 182, False),
    ),
    "wake": (
        _wake("en2", 2, *EN), _wake("mode2", 52, *MODE),
        _wake("en32", 97, *EN), _wake("mode32", 147, *MODE),
        _wake("en62", 192, *EN), _wake("mode62", 242, *MODE),
    ),
}


@dataclass(frozen=True)
class Thresholds:
    value: np.ndarray
    bound: np.ndarray

    def level_high(self, case, source, when):
        """Which outputs lie below source, refusing any reading too near it to decide."""
        distance = np.abs(self.value - source)
        near = np.flatnonzero(distance < self.bound + MARGIN_V)
        if near.size:
            k = int(near[0])
            raise SettleError(f"{case.name}: v(src) at {source:.4f} V {when} lies within "
                              f"{(self.bound[k] + MARGIN_V) * 1e3:g} mV of vt{k + 1} ({self.value[k]:.6f} V), "
                              f"so the expected level of t{k + 1} is undecided")
        return source > self.value


@dataclass
class Settling:
    case: str
    time_ns: float
    k: int


def read_thresholds(text, count=COUNT):
    """Each output's threshold and bound: exact where the deck printed one, coarse elsewhere."""
    error = DECK_ERROR.search(text)
    if error:
        raise SettleError(error[0].strip())

    readings = {"vt": {}, "bound": {}, "coarse": {}}
    coarse_bound = None
    for match in READING_LINE.finditer(text):
        line = match[0].strip()
        found = READING.fullmatch(line)
        if not found or (found[3] and found[1].lower() != "coarse"):
            raise SettleError(f"unreadable threshold line '{line}' in run.log")
        name = f"{found[1].lower()}{found[2] or found[3]}"
        try:
            value = float(found[4])
        except ValueError:
            raise SettleError(f"unreadable threshold line '{line}' in run.log") from None
        if not np.isfinite(value):
            raise SettleError(f"{name} is not a finite number in run.log ('{line}')")
        if found[3]:
            if coarse_bound is not None:
                raise SettleError("coarse_bound is printed twice in run.log")
            coarse_bound = value
            continue
        k = int(found[2])
        if k > count:
            raise SettleError(f"threshold {name} in run.log lies past the {count} outputs")
        if k in readings[found[1].lower()]:
            raise SettleError(f"{name} is printed twice in run.log")
        readings[found[1].lower()][k] = value

    # Every output needs its coarse reading, and each exact reading its own bound
    absent = [k for k in range(1, count + 1) if k not in readings["coarse"]]
    if absent:
        raise SettleError(f"{count - len(absent)} of {count} coarse thresholds in run.log, coarse{absent[0]} missing")
    if coarse_bound is None:
        raise SettleError("no coarse_bound in run.log")
    for k in EXACT:
        if k <= count and k not in readings["vt"]:
            raise SettleError(f"no vt{k} in run.log")
    for k in sorted(set(readings["vt"]) ^ set(readings["bound"])):
        absent, present = ("bound", "vt") if k in readings["vt"] else ("vt", "bound")
        raise SettleError(f"{absent}{k} is missing beside {present}{k} in run.log")
    bounds = [coarse_bound] + list(readings["bound"].values())
    if min(bounds) <= 0:
        raise SettleError(f"a threshold bound in run.log is not positive ({min(bounds):g} V)")

    value = np.array([readings["vt"].get(k, readings["coarse"][k]) for k in range(1, count + 1)])
    bound = np.array([readings["bound"].get(k, coarse_bound) for k in range(1, count + 1)])
    return Thresholds(value, bound)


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


def _enabled(case, moment, time, vectors, vdd):
    """Outputs that en and r1 r0 enable at a moment; a schedule without them runs in 6-bit mode."""
    state = {}
    for name in ("v(en)", "v(r1)", "v(r0)"):
        if name not in vectors:
            state[name] = True
            continue
        level = float(np.interp(moment, time, vectors[name]))
        if LOW_BAND * vdd < level < HIGH_BAND * vdd:
            raise SettleError(f"schedule mismatch in {case.name}: {name} sits at {level:.4f} V at {moment:g} ns, "
                              f"neither low nor high")
        state[name] = level >= HIGH_BAND * vdd
    index = np.arange(1, COUNT + 1)
    if not state["v(en)"]:
        return np.zeros(COUNT, dtype=bool)
    bits = 3 + 2 * state["v(r1)"] + state["v(r0)"]
    return index % 2 ** (6 - bits) == 0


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

    # Refuse a case whose outputs have not settled to the state before its edge
    low_edge, high_edge = LOW_BAND * vdd, HIGH_BAND * vdd
    ready = case.start - BEFORE_NS
    source = float(np.interp(ready, time, vectors["v(src)"]))
    expected = _enabled(case, ready, time, vectors, vdd) & thresholds.level_high(case, source, f"at {ready:g} ns")
    levels = np.array([np.interp(ready, time, vectors[name]) for name in OUTPUTS])
    unsettled = np.flatnonzero(np.where(expected, levels <= high_edge, levels >= low_edge))
    if unsettled.size:
        k = int(unsettled[0])
        more = f" (and {unsettled.size - 1} more outputs)" if unsettled.size > 1 else ""
        raise SettleError(f"{case.name}: t{k + 1} has not settled before the edge, {levels[k]:.4f} V at "
                          f"{ready:g} ns, expected {'high' if expected[k] else 'low'}{more}")

    # Expect every output above its threshold high
    source = float(np.interp(case.end, time, vectors["v(src)"]))
    high = thresholds.level_high(case, source, f"at {case.end:g} ns")

    # Sample every output from t50 to the window end
    span = (time > t50) & (time < case.end)
    window = np.concatenate(([t50], time[span], [case.end]))
    outputs = np.array([np.concatenate(([np.interp(t50, time, vectors[name])], vectors[name][span],
                                        [np.interp(case.end, time, vectors[name])])) for name in OUTPUTS])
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
