"""Tests of settle.py on written raw files and on the step and wake decks"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

import deckrun

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "settle.py"
DECKS = HERE.parent / "tiq_bank"
VDD = 3.3
LSB = 0.014
HALF = LSB / 2
THRESHOLDS = [1.0 + k * LSB for k in range(1, 64)]
RAMP = 0.1
SETTLE = 1.0
EXACT = (1, 2, 3, 31, 32, 33, 61, 62, 63)
STEP_END = 202.0
WAKE_END = 282.0


def vt(k):
    return THRESHOLDS[k - 1]


def centre(k):
    return (vt(k) + vt(k + 1)) / 2


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


# Schedules as the decks drive them: each vector's first level, then (start in ns, new level)


def step_schedule():
    low, high = vt(1) - HALF, vt(63) + HALF
    moves = [(2, high), (22, vt(62) + HALF), (32, vt(62) - HALF), (52, vt(62) + HALF), (72, high), (82, low),
             (102, vt(2) - HALF), (112, vt(2) + HALF), (132, vt(2) - HALF), (152, vt(32) - HALF),
             (162, vt(32) + HALF), (182, vt(32) - HALF)]
    return {"v(src)": (low, moves)}, STEP_END


def wake_schedule():
    mode = [(42, 0), (52, VDD), (137, 0), (147, VDD), (232, 0), (242, VDD)]
    return {"v(en)": (0.0, [(2, VDD), (92, 0), (97, VDD), (187, 0), (192, VDD)]),
            "v(r1)": (VDD, list(mode)), "v(r0)": (VDD, list(mode)),
            "v(src)": (centre(2), [(92, centre(32)), (187, centre(62))])}, WAKE_END


def corners(first, moves):
    """Corner points of a source with 100 ps edges."""
    points, level = [(0.0, first)], first
    for start, new in sorted(moves):
        points += [(start, level), (start + RAMP, new)]
        level = new
    return points


def level_at(first, moves, time):
    points = corners(first, moves)
    return float(np.interp(time, [p[0] for p in points], [p[1] for p in points]))


def expected_code(controls, time):
    """High outputs after every edge up to time, as the bank would read them."""
    source = level_at(*controls["v(src)"], time)
    if "v(en)" not in controls:
        return [source > vt(k) for k in range(1, 64)]
    en, r1, r0 = (level_at(*controls[name], time) > VDD / 2 for name in ("v(en)", "v(r1)", "v(r0)"))
    bits = 3 + 2 * r1 + r0
    return [en and active(k, bits) and source > vt(k) for k in range(1, 64)]


def synthetic(controls, end, changes=None):
    """Time and every vector of a bank whose outputs ramp linearly over 1 ns from each edge's 50 % time.

    changes maps (edge start, k) to a dict that may hold delay (ns after the 50 % time), duration and
    level (the output's new level in place of the code's)."""
    changes = changes or {}
    starts = sorted({start for _, moves in controls.values() for start, _ in moves})
    code = expected_code(controls, 0.0)
    outputs = {k: [(0.0, VDD if code[k - 1] else 0.0)] for k in range(1, 64)}

    # Ramp each output that changes to its new level
    for start in starts:
        after = expected_code(controls, start + RAMP)
        for k in range(1, 64):
            if after[k - 1] == code[k - 1] and (start, k) not in changes:
                continue
            change = changes.get((start, k), {})
            begin = start + RAMP / 2 + change.get("delay", 0.0)
            level = change.get("level", VDD if after[k - 1] else 0.0)
            outputs[k] += [(begin, outputs[k][-1][1]), (begin + change.get("duration", SETTLE), level)]
        code = after

    # Sample on a 50 ps grid with every corner added, so that interpolation is exact
    points = [corners(*controls[name]) for name in controls] + list(outputs.values())
    times = np.concatenate([np.arange(0, end + 1e-9, 0.05)] + [[p[0] for p in vector] for vector in points])
    time = np.unique(np.round(times[(times >= 0) & (times <= end)], 9))
    vectors = {name: np.interp(time, *zip(*corners(*controls[name]))) for name in controls}
    vectors["v(vdd)"] = np.full(time.size, VDD)
    for k, vector in outputs.items():
        vectors[f"v(t{k})"] = np.interp(time, *zip(*vector))
    return time, vectors


def write_raw(path, time, vectors, title="settle test"):
    """A binary raw file laid out as ngspice writes it, time in ns."""
    names = list(vectors)
    header = [f"Title: {title}", "Command: ngspice-45", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(time) * 1e-9] + [vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_log(folder, thresholds=THRESHOLDS, coarse=None, bound=2.5e-5):
    """run.log as the decks print it: coarse readings of every output, then the exact ones."""
    coarse = thresholds if coarse is None else coarse
    lines = ["", "No. of Data Rows : 361"]
    lines += [f"{f'coarse{k}':<20}=  {value:.6e}" for k, value in enumerate(coarse, start=1)]
    lines += ["coarse_bound = 0.005", "", "No. of Data Rows : 81"]
    for k in EXACT:
        lines += [f"vt{k} = {thresholds[k - 1]:.10e}", f"bound{k} = {bound:.10e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_run(folder, schedule="step", changes=None, edit=None):
    """Write run.log and the raw file of a synthetic run; edit may alter the schedule first."""
    controls, end = step_schedule() if schedule == "step" else wake_schedule()
    if edit:
        edit(controls)
    time, vectors = synthetic(controls, end, changes)
    write_raw(folder / f"{schedule}.raw", time, vectors)
    write_log(folder)
    return time, vectors


def run(folder, schedule="step"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT), schedule], capture_output=True, text=True, env=environment)
    print(done.stdout, done.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures


def refused(done, *words):
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    for word in words:
        assert word in done.stderr


STEP_CASES = ["fs_up", "down62", "up62", "fs_down", "up2", "down2", "up32", "down32"]
WAKE_CASES = ["en2", "mode2", "en32", "mode32", "en62", "mode62"]
START = dict(zip(STEP_CASES, (2, 32, 52, 82, 112, 132, 162, 182)))


# Settling of synthetic runs


@pytest.mark.parametrize("schedule, cases", [("step", STEP_CASES), ("wake", WAKE_CASES)])
def test_every_case_reads_its_ramp(tmp_path, schedule, cases):
    # Each changing output crosses its band edge 0.9 of the way along its 1 ns ramp
    write_run(tmp_path, schedule)
    done, figures = run(tmp_path, schedule)
    assert done.returncode == 0
    for case in cases:
        assert figures[f"t_{case}_ns"] == pytest.approx(0.9, abs=1e-4)
    assert figures["t_valid_ns"] == pytest.approx(0.9, abs=1e-4)
    assert re.search(r"^worst case (\w+) at t\d+$", done.stdout, re.M)[1] in cases


@pytest.mark.parametrize("early, settled", [(0.01, True), (-0.01, False)])
def test_settling_at_the_window_end(tmp_path, early, settled):
    # t32 of the last step crosses 0.1 VDD 10 ps before or after the window end at 202 ns
    t50 = START["down32"] + RAMP / 2
    write_run(tmp_path, changes={(182, 32): {"delay": STEP_END - early - 0.9 - t50}})
    done, figures = run(tmp_path)
    if settled:
        assert done.returncode == 0
        assert figures["t_down32_ns"] == pytest.approx(STEP_END - early - t50, abs=1e-4)
        assert "worst case down32 at t32" in done.stdout
    else:
        refused(done, "down32", "t32 never settles", "expected low")


@pytest.mark.parametrize("level, settled", [(0.901 * VDD, True), (0.899 * VDD, False)])
def test_final_level_at_the_band_edge(tmp_path, level, settled):
    write_run(tmp_path, changes={(162, 32): {"level": level}})
    done, figures = run(tmp_path)
    if settled:
        assert done.returncode == 0
        assert figures["t_up32_ns"] == pytest.approx(0.9 / 0.901, abs=1e-4)
    else:
        refused(done, "up32", "t32 never settles", "expected high")


def test_output_that_never_settles_fails(tmp_path):
    write_run(tmp_path, changes={(112, 2): {"level": VDD / 2}})
    done, _ = run(tmp_path)
    refused(done, "up2", "t2 never settles", "expected high")


def test_wrong_final_code_fails(tmp_path):
    write_run(tmp_path, changes={(2, 40): {"level": 0.0}})
    done, _ = run(tmp_path)
    refused(done, "fs_up", "wrong final code", "t40")


def test_wake_output_left_parked_fails(tmp_path):
    # t31 of group D stays low when the bank goes from 3-bit to 6-bit mode at code 32
    write_run(tmp_path, "wake", changes={(147, 31): {"level": 0.0}})
    done, _ = run(tmp_path, "wake")
    refused(done, "mode32", "wrong final code", "t31")


@pytest.mark.parametrize("first, second", [((112, 2), (182, 32)), ((2, 10), (2, 50))])
@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_worst_of_unequal_times_in_either_order(tmp_path, first, second, order):
    slow, fast = (first, second) if order == "first slower" else (second, first)
    write_run(tmp_path, changes={slow: {"delay": 5.0}, fast: {"delay": 3.0}})
    done, figures = run(tmp_path)
    assert done.returncode == 0
    case = {start: name for name, start in START.items()}[slow[0]]
    assert figures["t_valid_ns"] == pytest.approx(5.9, abs=1e-4)
    assert figures[f"t_{case}_ns"] == pytest.approx(5.9, abs=1e-4)
    assert f"worst case {case} at t{slow[1]}" in done.stdout
    if first[0] != second[0]:
        other = {start: name for name, start in START.items()}[fast[0]]
        assert figures[f"t_{other}_ns"] == pytest.approx(3.9, abs=1e-4)


def test_case_that_moves_nothing_fails(tmp_path):
    # t32 switches within the 50 ps between the source's start and its 50 % crossing
    write_run(tmp_path, changes={(162, 32): {"delay": -0.05, "duration": 0.04}})
    done, _ = run(tmp_path)
    refused(done, "up32 moves nothing")


def test_source_at_a_threshold_fails(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, [vt(k) + (HALF if k == 32 else 0) for k in range(1, 64)])
    done, _ = run(tmp_path)
    refused(done, "up32", "vt32", "undecided")


@pytest.mark.parametrize("distance, decided", [(6.01e-3, True), (5.99e-3, False)])
def test_source_near_a_coarse_threshold(tmp_path, distance, decided):
    # The source sits at below32 before up32; a coarse reading needs 5 mV of bound and 1 mV more
    coarse = list(THRESHOLDS)
    coarse[29] = vt(32) - HALF - distance
    write_run(tmp_path)
    write_log(tmp_path, coarse=coarse)
    done, figures = run(tmp_path)
    if decided:
        assert done.returncode == 0
        assert figures["t_up32_ns"] == pytest.approx(0.9, abs=1e-4)
    else:
        refused(done, "up32", "vt30", "undecided")


@pytest.mark.parametrize("early, settled", [(0.01, True), (-0.01, False)])
def test_step_output_settled_before_the_edge(tmp_path, early, settled):
    # t20 rises after the move to below32 at 152 ns and crosses 0.9 VDD 10 ps before or after
    # the moment that up32 reads its state, 0.5 ns ahead of its start at 162 ns
    ready = START["up32"] - 0.5
    write_run(tmp_path, changes={(152, 20): {"delay": ready - early - 0.9 - (152 + RAMP / 2)}})
    done, figures = run(tmp_path)
    if settled:
        assert done.returncode == 0
        assert figures["t_up32_ns"] == pytest.approx(0.9, abs=1e-4)
    else:
        refused(done, "up32", "t20 has not settled before the edge", "expected high")


@pytest.mark.parametrize("edge, case, delay", [(92, "en32", 4.0), (42, "mode2", 9.0)])
def test_wake_output_not_parked_before_the_edge(tmp_path, edge, case, delay):
    # t2 parks late, so it is still high when the next wake-up reads its state
    write_run(tmp_path, "wake", changes={(edge, 2): {"delay": delay}})
    done, _ = run(tmp_path, "wake")
    refused(done, case, "t2 has not settled before the edge", "expected low")


def test_group_a_output_expected_high_in_3_bit_mode(tmp_path):
    # At the centre of code 62 in 3-bit mode, t8 to t56 of group A stay high before mode62
    write_run(tmp_path, "wake", changes={(232, 56): {"level": 0.0}})
    done, _ = run(tmp_path, "wake")
    refused(done, "mode62", "t56 has not settled before the edge", "expected high")


# Schedule


def shift(start, offset):
    def edit(controls):
        first, moves = controls["v(src)"]
        controls["v(src)"] = (first, [(time + offset if time == start else time, level) for time, level in moves])
    return edit


@pytest.mark.parametrize("offset, kept", [(0.2, True), (0.3, False), (-0.3, True), (-0.4, False)])
def test_edge_near_the_tolerance(tmp_path, offset, kept):
    # The 50 % crossing lies 50 ps after the ramp's start, and the limit is 0.3 ns from the start
    write_run(tmp_path, edit=shift(162, offset))
    done, figures = run(tmp_path)
    if kept:
        assert done.returncode == 0
        assert figures["t_up32_ns"] == pytest.approx(0.9, abs=1e-4)
    else:
        refused(done, "schedule mismatch in up32", "v(src) must rise at 162 ns")


def test_edge_of_the_wrong_sense_fails(tmp_path):
    def edit(controls):
        first, moves = controls["v(src)"]
        controls["v(src)"] = (first, [(time, vt(62) - 3 * HALF if time == 52 else level) for time, level in moves])
    write_run(tmp_path, edit=edit)
    done, _ = run(tmp_path)
    refused(done, "schedule mismatch in up62", "must rise")


def test_second_edge_in_a_window_fails(tmp_path):
    def edit(controls):
        first, moves = controls["v(src)"]
        controls["v(src)"] = (first, sorted(moves + [(140, vt(2) - HALF - 0.002)]))
    write_run(tmp_path, edit=edit)
    done, _ = run(tmp_path)
    refused(done, "schedule mismatch in down2", "v(src) moves by 2.000 mV")


def test_mode_edge_without_r0_fails(tmp_path):
    def edit(controls):
        first, moves = controls["v(r0)"]
        controls["v(r0)"] = (first, [move for move in moves if move[0] != 147])
    write_run(tmp_path, "wake", edit=edit)
    done, _ = run(tmp_path, "wake")
    refused(done, "schedule mismatch in mode32", "v(r0)", "must rise at 147 ns")


def test_wake_in_the_wrong_mode_fails(tmp_path):
    # r0 falls while the bank is parked before en32, so en wakes the bank in 5-bit mode
    def edit(controls):
        first, moves = controls["v(r0)"]
        controls["v(r0)"] = (first, sorted(moves + [(93, 0)]))
    write_run(tmp_path, "wake", edit=edit)
    done, _ = run(tmp_path, "wake")
    refused(done, "schedule mismatch in en32", "v(r0) sits at 0.0000 V, not high")


def test_control_between_rails_before_the_edge_fails(tmp_path):
    # en has not finished falling when en32 reads the state before its edge
    def edit(controls):
        first, moves = controls["v(en)"]
        controls["v(en)"] = (first, [(96.45 if time == 92 else time, level) for time, level in moves])
    write_run(tmp_path, "wake", edit=edit)
    done, _ = run(tmp_path, "wake")
    refused(done, "schedule mismatch in en32", "v(en) sits at", "neither low nor high")


# Missing and garbled input


def drop_vector(name):
    def damage(folder):
        time, vectors = synthetic(*step_schedule())
        del vectors[name]
        write_raw(folder / "step.raw", time, vectors)
    return damage


def poke(name, index, value):
    def damage(folder):
        time, vectors = synthetic(*step_schedule())
        vectors[name][index] = value
        write_raw(folder / "step.raw", time, vectors)
    return damage


def swap_time(folder):
    time, vectors = synthetic(*step_schedule())
    time[[100, 101]] = time[[101, 100]]
    write_raw(folder / "step.raw", time, vectors)


def cut_time(folder):
    time, vectors = synthetic(*step_schedule())
    keep = time <= 60
    write_raw(folder / "step.raw", time[keep], {name: vector[keep] for name, vector in vectors.items()})


def cut_bytes(count):
    def damage(folder):
        path = folder / "step.raw"
        path.write_bytes(path.read_bytes()[:count])
    return damage


def cut_header(count):
    def damage(folder):
        path = folder / "step.raw"
        data = path.read_bytes()
        path.write_bytes(data[:data.index(b"Binary:\n") + len(b"Binary:\n") + count])
    return damage


def edit_log(old, new):
    def damage(folder):
        path = folder / "run.log"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return damage


DAMAGE = {
    "no raw file": (lambda folder: (folder / "step.raw").unlink(), "no raw file step.raw"),
    "truncated raw": (cut_bytes(-100), "cannot read step.raw"),
    "raw cut in the header": (cut_bytes(300), "cannot read step.raw"),
    "raw cut after the header": (cut_header(100), "cannot read step.raw"),
    "empty raw": (cut_bytes(0), "cannot read step.raw"),
    "text in place of the raw": (lambda folder: (folder / "step.raw").write_text("not a raw file\n" * 9),
                                 "cannot read step.raw"),
    "missing vector": (drop_vector("v(t40)"), "no vector v(t40)"),
    "missing supply": (drop_vector("v(vdd)"), "no vector v(vdd)"),
    "NaN in an output": (poke("v(t5)", 300, math.nan), "v(t5) holds a non-finite value"),
    "infinity in the source": (poke("v(src)", 10, math.inf), "v(src) holds a non-finite value"),
    "unsteady supply": (poke("v(vdd)", 2000, 3.2), "v(vdd) is not a steady positive supply"),
    "time that does not rise": (swap_time, "time does not rise"),
    "raw that ends early": (cut_time, "short of case up62"),
    "no run.log": (lambda folder: (folder / "run.log").unlink(), "cannot read run.log"),
    "missing coarse line": (edit_log("coarse17            =  1.238000e+00\n", ""), "62 of 63 coarse thresholds"),
    "garbled coarse line": (edit_log("1.238000e+00", "1.23x000e+00"), "unreadable threshold line 'coarse17"),
    "coarse line without a value": (edit_log("=  1.238000e+00", "="), "unreadable threshold line 'coarse17"),
    "duplicated coarse line": (edit_log("coarse18 ", "coarse17 "), "coarse17 is printed twice"),
    "coarse past the outputs": (edit_log("coarse63 ", "coarse64 "), "coarse64"),
    "non-finite coarse": (edit_log("1.238000e+00", "nan"), "coarse17 is not a finite number"),
    "missing coarse bound": (edit_log("coarse_bound = 0.005\n", ""), "no coarse_bound"),
    "duplicated coarse bound": (edit_log("coarse_bound = 0.005\n", "coarse_bound = 0.005\ncoarse_bound = 0.005\n"),
                                "coarse_bound is printed twice"),
    "misnamed bound": (edit_log("coarse_bound", "vt_bound"), "unreadable threshold line 'vt_bound"),
    "missing vt line": (edit_log("vt32 = 1.4480000000e+00\n", ""), "no vt32"),
    "missing bound line": (edit_log("bound32 = 2.5000000000e-05\n", ""), "bound32 is missing beside vt32"),
    "bound without a reading": (edit_log("coarse_bound = 0.005\n", "coarse_bound = 0.005\nbound40 = 2.5e-05\n"),
                                "vt40 is missing beside bound40"),
    "garbled vt line": (edit_log("1.4480000000e+00", "1.448x"), "unreadable threshold line 'vt32"),
    "duplicated vt line": (edit_log("vt33 ", "vt32 "), "vt32 is printed twice"),
    "negative bound": (edit_log("bound2 = 2.5", "bound2 = -2.5"), "not positive"),
    "zero coarse bound": (edit_log("coarse_bound = 0.005", "coarse_bound = 0"), "not positive"),
    "threshold error": (edit_log("No. of Data Rows : 81", "threshold error: t5 does not rise once between 1.07 V "
                                 "and 1.075 V\nNo. of Data Rows : 81"), "threshold error: t5 does not rise once"),
    "level error": (edit_log("No. of Data Rows : 81", "level error: up32 and down32 cross vt31 as well as vt32\n"
                             "No. of Data Rows : 81"), "level error: up32 and down32 cross vt31"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_unreadable_input_fails(tmp_path, damage):
    write_run(tmp_path)
    change, words = DAMAGE[damage]
    change(tmp_path)
    done, _ = run(tmp_path)
    refused(done, words)


def test_usage_and_missing_folder_fail(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "ramp"], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 1 and "usage" in done.stderr
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT), "step"], capture_output=True, text=True, env=environment)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


def test_missing_spicelib_fails(tmp_path):
    # Shadow spicelib with a module that cannot be imported
    (tmp_path / "spicelib.py").write_text("raise ImportError('no spicelib here')\n")
    write_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT), "step"], capture_output=True, text=True, env=environment)
    refused(done, "spicelib is not installed")


def test_written_raw_reads_as_ngspice_raw(tmp_path):
    # The test's raw writer must lay out the data exactly as ngspice does
    deck = tmp_path / "ramp.sp"
    deck.write_text("Ramp into an RC\nvsource src 0 pwl(0 0 2n 0 2.1n 1)\nrload src out 1k\ncload out 0 1p\n"
                    ".control\nset num_threads=1\ntran 100p 10n 0 100p\nwrite ramp.raw v(src) v(out)\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout + done.stderr
    simulated = RawRead(tmp_path / "ramp.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    time = simulated.get_trace("time").get_wave(0) * 1e9
    vectors = {name: simulated.get_trace(name).get_wave(0) for name in ("v(src)", "v(out)")}
    write_raw(tmp_path / "copy.raw", time, vectors)

    original = (tmp_path / "ramp.raw").read_bytes()
    copy = (tmp_path / "copy.raw").read_bytes()
    marker = b"Binary:\n"
    assert original.split(marker, 1)[0].endswith(b"\t2\tv(out)\tvoltage\n")
    assert np.allclose(np.frombuffer(copy.split(marker, 1)[1], "<f8"),
                       np.frombuffer(original.split(marker, 1)[1], "<f8"), rtol=1e-15, atol=0)
    written = RawRead(tmp_path / "copy.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    assert written.get_trace_names() == simulated.get_trace_names()
    for name in ("time", "v(src)", "v(out)"):
        assert np.allclose(written.get_trace(name).get_wave(0), simulated.get_trace(name).get_wave(0),
                           rtol=1e-15, atol=0)


# The step and wake decks on a bank with lagging outputs


PORTS = " ".join(f"t{k}" for k in range(1, 64))
DESIGN = {name: float(value) for name, value in re.findall(r"(v_lo|v_hi)=(\S+)", (DECKS / "design.inc").read_text())}
BANK_LSB = (DESIGN["v_hi"] - DESIGN["v_lo"]) / 64
BANK_THRESHOLDS = {k: DESIGN["v_lo"] + k * BANK_LSB for k in range(1, 64)}
ENABLES = {"a": "v(on_en)", "b": "v(on_en) * max(v(on_r1), v(on_r0))", "c": "v(on_en) * v(on_r1)",
           "d": "v(on_en) * v(on_r1) * v(on_r0)"}


def group(k):
    return "a" if k % 8 == 0 else "b" if k % 8 == 4 else "c" if k % 4 == 2 else "d"


STEEP_V = 7e-6


def lag(k):
    # Time constant in ns, longest at t56 so that every schedule has one worst case
    return 0.5 + 0.01 * k + (0.25 if k % 8 == 0 else 0)


def lagged_bank():
    """A tiq_bank of B-sources, each driving its output through 1 kohm into a capacitor."""
    lines = [f".subckt tiq_bank vin en r1 r0 {PORTS} vdd vss"]
    for name in ("en", "r1", "r0"):
        lines.append(f"bon_{name} on_{name} vss v = {{min(max((v({name}) - 1.65) / 0.33 + 0.5, 0), 1)}}")
    for k in range(1, 64):
        # Swing the source over 7 uV, as steeply as a slice's own output
        swing = f"min(max((v(vin) - {BANK_THRESHOLDS[k]}) / {STEEP_V} + 0.5, 0), 1)"
        lines.append(f"bt{k} drive{k} vss v = {{{ENABLES[group(k)]} * v(vdd) * {swing}}}")
        lines.append(f"rlag{k} drive{k} t{k} 1k")
        # The deck loads each output with 20 fF of its own
        lines.append(f"clag{k} t{k} vss {lag(k) * 1e-12 - 20e-15:.6g}")
    lines.append(".ends")
    return "\n".join(lines)


def step_levels():
    half = (BANK_THRESHOLDS[63] - BANK_THRESHOLDS[1]) / 124
    low, high = BANK_THRESHOLDS[1] - half, BANK_THRESHOLDS[63] + half
    levels = {"fs_up": (low, high), "fs_down": (high, low)}
    for k in (2, 32, 62):
        below, above = BANK_THRESHOLDS[k] - half, BANK_THRESHOLDS[k] + half
        levels[f"up{k}"], levels[f"down{k}"] = (below, above), (above, below)
    return levels


def expected_step(case):
    """Settling of a step case: the source's passage of VT_k, then ln 10 time constants."""
    before, after = step_levels()[case]
    times = {}
    for k in range(1, 64):
        if (before > BANK_THRESHOLDS[k]) != (after > BANK_THRESHOLDS[k]):
            passage = RAMP * (BANK_THRESHOLDS[k] - before) / (after - before) - RAMP / 2
            times[k] = passage + math.log(10) * lag(k)
    worst = max(times, key=times.get)
    return times[worst], worst


def expected_wake(case):
    """Settling of a wake case: every output that changes starts at the control's 50 % time."""
    code = int(re.search(r"\d+", case)[0])
    changed = [k for k in range(1, 64) if k <= code and (case.startswith("en") or k % 8)]
    worst = max(changed, key=lag)
    return math.log(10) * lag(worst), worst


def read_thresholds(figures):
    """Check every printed threshold against the bank's own within its printed bound."""
    for k in range(1, 64):
        error = figures[f"coarse{k}"] - BANK_THRESHOLDS[k]
        assert abs(error) <= figures["coarse_bound"]
    for k in EXACT:
        error = figures[f"vt{k}"] - BANK_THRESHOLDS[k]
        print(f"vt{k}: {error * 1e6:+.2f} uV, bound {figures[f'bound{k}'] * 1e6:.2f} uV")
        assert abs(error) <= figures[f"bound{k}"] <= 50e-6


def run_bench(name, folder):
    figures, problems, log = deckrun.run_deck(DECKS / f"{name}.sp", lagged_bank(), folder)
    assert not problems
    (folder / "run.log").write_text(log)
    done, settled = run(folder, name)
    assert done.returncode == 0
    return figures, settled, done.stdout


# The expected times start each output at the instant its source or control passes the
# midpoint. The 100 ps time step, and the product of two enable ramps in group D, move that
# instant by up to about 10 ps.
TOLERANCE_NS = 0.02


def test_step_deck_on_a_lagged_bank(tmp_path):
    figures, settled, report = run_bench("step", tmp_path)
    read_thresholds(figures)
    worst = (0, "", 0)
    for case in STEP_CASES:
        time, k = expected_step(case)
        print(f"{case}: settle.py {settled[f't_{case}_ns']:.4f} ns, expected {time:.4f} ns at t{k}")
        assert settled[f"t_{case}_ns"] == pytest.approx(time, abs=TOLERANCE_NS)
        worst = max(worst, (time, case, k))
    assert settled["t_valid_ns"] == pytest.approx(worst[0], abs=TOLERANCE_NS)
    assert f"worst case {worst[1]} at t{worst[2]}" in report

    # Measure t32 in down32 with ngspice on the same raw file. The source crosses vt32 at
    # 182.0500 ns and t32 last crosses 0.33 V at 184.5126 ns, so ngspice reads 2.4626 ns, and
    # settle.py 2.4626 ns.
    deck = tmp_path / "measure.sp"
    deck.write_text("Settling of t32 after the down32 step\n.control\nset num_threads=1\nload step.raw\n"
                    f"meas tran edge_time when v(src)={figures['vt32']} fall=1 from=181.5n to=202n\n"
                    f"meas tran valid_time when v(t32)={0.1 * VDD} cross=last from=181.5n to=202n\n"
                    "let settle_ns = (valid_time - edge_time) * 1e9\nprint settle_ns\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.search(r"^settle_ns\s*=\s*(\S+)", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    measured = float(found[1])
    print(f"down32 at t32: settle.py {settled['t_down32_ns']:.4f} ns, ngspice meas {measured:.6f} ns")
    assert settled["t_down32_ns"] == pytest.approx(measured, abs=1e-3)


def test_wake_deck_on_a_lagged_bank(tmp_path):
    figures, settled, report = run_bench("wake", tmp_path)
    read_thresholds(figures)
    worst = (0, "", 0)
    for case in WAKE_CASES:
        time, k = expected_wake(case)
        print(f"{case}: settle.py {settled[f't_{case}_ns']:.4f} ns, expected {time:.4f} ns at t{k}")
        assert settled[f"t_{case}_ns"] == pytest.approx(time, abs=TOLERANCE_NS)
        worst = max(worst, (time, case, k))
    assert settled["t_valid_ns"] == pytest.approx(worst[0], abs=TOLERANCE_NS)
    assert f"worst case {worst[1]} at t{worst[2]}" in report
