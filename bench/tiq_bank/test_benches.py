"""Tests of the bank decks on a behavioural bank"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import deckrun

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
PORTS = " ".join(f"t{k}" for k in range(1, 64))
ENABLES = {"a": "v(en) > 1.65", "b": "v(en) > 1.65 && (v(r1) > 1.65 || v(r0) > 1.65)",
           "c": "v(en) > 1.65 && v(r1) > 1.65", "d": "v(en) > 1.65 && v(r1) > 1.65 && v(r0) > 1.65"}
DESIGN = {name: float(value) for name, value in re.findall(r"(v_lo|v_hi)=(\S+)", (HERE / "design.inc").read_text())}
V_LO, V_HI = DESIGN["v_lo"], DESIGN["v_hi"]
LSB = (V_HI - V_LO) / 64
THRESHOLDS = {k: V_LO + k * LSB for k in range(1, 64)}


def group(k):
    return "a" if k % 8 == 0 else "b" if k % 8 == 4 else "c" if k % 4 == 2 else "d"


def active(k, bits):
    return k % 2 ** (6 - bits) == 0


def bank(threshold=lambda k: THRESHOLDS[k], active_current=lambda k: "0", parked_current=lambda k: "0",
         parked_output=lambda k: "0", decoder_current="0"):
    """A tiq_bank of B-sources; every argument but the last gives a slice's expression."""
    lines = [f".subckt tiq_bank vin en r1 r0 {PORTS} vdd vss"]
    for name, rule in ENABLES.items():
        lines.append(f"bon_{name} on_{name} vss v = {{{rule} ? 1 : 0}}")
    for k in range(1, 64):
        on = f"v(on_{group(k)})"
        # Rise through VDD/2 over 7 uV of vin, as a slice's own output does
        rise = f"v(vdd) * min(max((v(vin) - ({threshold(k)})) / 7e-6 + 0.5, 0), 1)"
        lines.append(f"bt{k} t{k} vss v = {{{on} * {rise} + (1 - {on}) * ({parked_output(k)})}}")
        lines.append(f"bi{k} vdd vss i = {{{on} * ({active_current(k)}) + (1 - {on}) * ({parked_current(k)})}}")
    lines += [f"bdecoder vdd vss i = {{{decoder_current}}}", ".ends"]
    return "\n".join(lines)


def run_deck(name, cells, folder, params="", spiceinit=None):
    figures, problems, _ = deckrun.run_deck(HERE / f"{name}.sp", cells, folder, params, spiceinit)
    assert not problems
    return figures


# Supply


# Each slice's current peaks within a few mV of its threshold, as in the real bank, so that a
# grid off by one point changes every figure
PEAK_WIDTH = 0.003


def bump(k):
    return 40e-6 + 1e-6 * k


def leak(k):
    return 1e-9 * k


def slice_current(k, vin, on):
    return bump(k) * np.exp(-((vin - THRESHOLDS[k]) / PEAK_WIDTH) ** 2) if on else leak(k)


# The B-source currents settle only to reltol between sweep points, so the supply tests tighten it
TIGHT = ".options reltol=1e-7 abstol=1e-15"


def supply_bank():
    return bank(active_current=lambda k: f"{bump(k)} * exp(-((v(vin) - {THRESHOLDS[k]}) / {PEAK_WIDTH}) ** 2)",
                parked_current=lambda k: f"{leak(k)}", decoder_current="2u")


def supply_grid(step):
    # The deck hands its step to the sweep with six significant digits
    count = math.ceil((V_HI - V_LO) / step - 1e-6)
    return V_LO + float(f"{(V_HI - V_LO) / count:.6g}") * np.arange(count + 1)


def sweep_mean(current):
    # Mean over a continuous uniform sweep, the current drawn straight between grid points
    return (current.sum() - (current[0] + current[-1]) / 2) / (len(current) - 1)


# The default step, a step that divides the range into exactly 128 steps, and one just below it
@pytest.mark.parametrize("step, points", [(None, 91), (0.9 / 128, 129), (0.9 / 128 - 1e-6, 130)])
def test_supply_mean_ratio_and_peak(tmp_path, step, points):
    params = TIGHT if step is None else f".param supply_step={step!r}\n{TIGHT}"
    figures = run_deck("supply", supply_bank(), tmp_path, params)

    # Sum the slices on the deck's own grid
    vin = supply_grid(10e-3 if step is None else step)
    assert len(vin) == points
    six = 2e-6 + sum(slice_current(k, vin, True) for k in range(1, 64))
    four = 2e-6 + sum(slice_current(k, vin, active(k, 4)) for k in range(1, 64))
    print(f"{len(vin)} points, i6 {sweep_mean(six) * 1e3:.6f} mA, i4 {sweep_mean(four) * 1e3:.6f} mA, "
          f"plain mean of the points {six.mean() * 1e3:.6f} mA")
    assert figures["i6_ma"] == pytest.approx(sweep_mean(six) * 1e3, rel=1e-5)
    assert figures["i4_ma"] == pytest.approx(sweep_mean(four) * 1e3, rel=1e-5)
    assert figures["i4_ratio_pct"] == pytest.approx(100 * sweep_mean(four) / sweep_mean(six), rel=1e-5)
    assert figures["i6_peak_ma"] == pytest.approx(six.max() * 1e3, rel=1e-5)


def test_supply_ends_weigh_half(tmp_path):
    # A current that grows with the square of vin tells the weighted mean from the plain one
    cells = bank(active_current=lambda k: "1u * v(vin) ** 2")
    figures = run_deck("supply", cells, tmp_path, f".param supply_step=0.3\n{TIGHT}")
    vin = np.array([V_LO, V_LO + 0.3, V_LO + 0.6, V_HI])
    weighted = 63e-3 * sweep_mean(vin ** 2)
    print(f"i6 {figures['i6_ma']:.9f} mA, weighted {weighted:.9f} mA, plain {63e-3 * (vin ** 2).mean():.9f} mA")
    assert figures["i6_ma"] == pytest.approx(weighted, rel=1e-6)
    assert figures["i4_ma"] == pytest.approx(15 / 63 * weighted, rel=1e-6)


@pytest.mark.parametrize("slope", [1, -1])
@pytest.mark.parametrize("step", ["2m", "10m", "0.3"])
def test_supply_sweep_includes_both_ends(tmp_path, step, slope):
    # A current linear in vin has the mid-range value as its mean on any uniform grid with both ends
    cells = bank(active_current=lambda k: f"2u + {slope}u * v(vin)")
    figures = run_deck("supply", cells, tmp_path, f".param supply_step={step}\n{TIGHT}")
    assert figures["i6_ma"] == pytest.approx(63e-3 * (2 + slope * (V_LO + V_HI) / 2), rel=1e-6)
    assert figures["i4_ma"] == pytest.approx(15e-3 * (2 + slope * (V_LO + V_HI) / 2), rel=1e-6)
    assert figures["i6_peak_ma"] == pytest.approx(63e-3 * (2 + slope * (V_HI if slope > 0 else V_LO)), rel=1e-6)


def test_supply_at_one_input(tmp_path):
    figures = run_deck("supply", supply_bank(), tmp_path, f".param v_lo=1.45 v_hi=1.45\n{TIGHT}")
    six = 2e-6 + sum(slice_current(k, 1.45, True) for k in range(1, 64))
    four = 2e-6 + sum(slice_current(k, 1.45, active(k, 4)) for k in range(1, 64))
    assert figures["i6_ma"] == pytest.approx(six * 1e3, rel=1e-5)
    assert figures["i6_peak_ma"] == pytest.approx(six * 1e3, rel=1e-5)
    assert figures["i4_ratio_pct"] == pytest.approx(100 * four / six, rel=1e-5)


@pytest.mark.parametrize("cells, params", [(None, ".param v_lo=1.9 v_hi=1.0"), (None, ".param supply_step=0"),
                                           ("", "")], ids=["reversed range", "zero step", "no bank"])
def test_supply_without_a_sweep_fails(tmp_path, cells, params):
    figures, problems, log = deckrun.run_deck(HERE / "supply.sp", supply_bank() if cells is None else cells,
                                              tmp_path, params)
    print(problems)
    assert problems
    assert not {"i6_ma", "i4_ma", "i4_ratio_pct", "i6_peak_ma"} & set(figures)


def test_supply_ratio_matches_lone_slices(tmp_path):
    # Hold the real bank at one input against a sum over lone slices, each with its own probe.
    # With the committed sizing table at tt, the bank reads 24.69609 % and the lone slices 24.69606 %.
    vin = 1.45
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    netlist = ROOT / "build" / "views" / "tiq_bank.spice"
    cells = ".lib cornerMOShv.lib mos_tt\n" + netlist.read_text()
    bank_folder = tmp_path / "bank"
    bank_folder.mkdir()
    figures = run_deck("supply", cells, bank_folder, f".param v_lo={vin} v_hi={vin}", spiceinit)

    slices = tmp_path / "slices.spice"
    subprocess.run([str(ROOT / "target" / "release" / "ketiq"), "slices", "--out", str(slices)], cwd=ROOT, check=True)
    lines = ["Lone slices at one input", f"vin vin 0 {vin}", "vsupply vdd 0 {vdd}"]
    for k in range(1, 64):
        lines += [f"vactive{k} vdd active{k} 0", f"xactive{k} vin vdd 0 ta{k} active{k} 0 tiq_slice{k}",
                  f"vparked{k} vdd parked{k} 0", f"xparked{k} vin 0 vdd tp{k} parked{k} 0 tiq_slice{k}"]
    probes = " ".join(f"i(vactive{k}) i(vparked{k})" for k in range(1, 64))
    lines += [".control", "set num_threads=1", "op", f"print {probes}", ".endc"]
    deck = tmp_path / "lone.sp"
    deck.write_text("\n".join(lines) + "\n")
    lone_folder = tmp_path / "lone"
    lone_folder.mkdir()
    _, problems, log = deckrun.run_deck(deck, ".lib cornerMOShv.lib mos_tt\n" + slices.read_text(), lone_folder,
                                        spiceinit=spiceinit)
    assert not problems
    current = {(state, int(k)): float(value)
               for state, k, value in re.findall(r"^i\(v(active|parked)(\d+)\)\s*=\s*(\S+)", log, re.M)}
    assert len(current) == 126

    six = sum(current["active", k] for k in range(1, 64))
    four = sum(current["active" if active(k, 4) else "parked", k] for k in range(1, 64))
    hand = 100 * four / six
    print(f"at {vin} V: bank {figures['i4_ratio_pct']:.6f} %, lone slices {hand:.6f} % "
          f"(6-bit {six * 1e3:.6f} mA, 4-bit {four * 1e3:.6f} mA)")
    assert figures["i6_ma"] == pytest.approx(six * 1e3, rel=1e-4)
    assert figures["i4_ratio_pct"] == pytest.approx(hand, abs=1e-3)


# Parked


CASES = {
    "rising": ("1n * (1 + v(vin)) * (1 + v(r1)) * (1 + 2 * v(r0))",
               lambda vin, r1, r0: 1e-9 * (1 + vin) * (1 + r1) * (1 + 2 * r0)),
    "falling": ("1n * (4 - v(vin)) * (4 - v(r1)) * (7 - 2 * v(r0))",
                lambda vin, r1, r0: 1e-9 * (4 - vin) * (4 - r1) * (7 - 2 * r0)),
    "middle": (f"1n * (2 - abs(v(vin) - {(V_LO + V_HI) / 2})) * (1 + v(r1)) * (4 - v(r0))",
               lambda vin, r1, r0: 1e-9 * (2 - abs(vin - (V_LO + V_HI) / 2)) * (1 + r1) * (4 - r0)),
}


@pytest.mark.parametrize("case", CASES)
def test_parked_worst_of_twelve(tmp_path, case):
    expression, formula = CASES[case]
    cells = bank(active_current=lambda k: "1m", parked_current=lambda k: f"{leak(k)}", decoder_current=expression)
    figures = run_deck("parked", cells, tmp_path)

    leakage = sum(leak(k) for k in range(1, 64))
    currents = {(vin, r1, r0): leakage + formula(vin, 3.3 * r1, 3.3 * r0)
                for vin in (0, (V_LO + V_HI) / 2, 3.3) for r1 in (0, 1) for r0 in (0, 1)}
    worst = max(currents, key=currents.get)
    print(f"{case}: worst {currents[worst] * 1e6:.6f} uA at vin {worst[0]} V, r1 r0 {worst[1]}{worst[2]}")
    assert figures["i_parked_ua"] == pytest.approx(currents[worst] * 1e6, rel=1e-5)
    assert (figures["parked_vin_v"], figures["parked_r1"], figures["parked_r0"]) == pytest.approx(worst, abs=1e-9)


# Modes


# The deck's 6-bit grid starts 0.1 V below V_lo and steps 5 mV. The behavioural thresholds lie on a
# lattice of 0.0625 mV, and this offset keeps them 31 uV clear of every grid point.
GRID_START, GRID_STEP = V_LO - 0.1, 5e-3
MODE_OFFSET = 0.03125e-3


def run_modes(cells, folder):
    run_deck("modes", cells, folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(HERE.parent / "post" / "modes.py")], capture_output=True, text=True,
                          env=environment)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return figures, done.stdout


def grid_bracket(threshold, start=GRID_START):
    index = math.floor((threshold - start) / GRID_STEP + 1e-9)
    assert min(threshold - start - index * GRID_STEP, start + (index + 1) * GRID_STEP - threshold) > 2e-5
    return index


def bound(six, k, lower, start=GRID_START):
    """Figure for slice k read at lower in some mode: the farthest the two grid steps allow, in endpoint LSB."""
    middle = {j: start + (grid_bracket(six[j], start) + 0.5) * GRID_STEP for j in (1, 63)}
    return (abs(grid_bracket(lower, start) - grid_bracket(six[k], start)) + 1) * GRID_STEP / ((middle[63] - middle[1]) / 62)


def mode_shift(k, bits, size, base):
    r1, r0 = {6: (1, 1), 5: (1, 0), 4: (0, 1), 3: (0, 0)}[bits]
    rule = f"(v(r1) > 1.65) == {r1} && (v(r0) > 1.65) == {r0}"
    return f"{base[k]} + ({rule} ? {size * LSB} : 0)"


@pytest.mark.parametrize("first, second", [(1.2, 0.4), (0.4, 1.2)])
def test_modes_worst_distance_and_parked_output(tmp_path, first, second):
    # Move t12 in 4-bit mode and t40 in 3-bit mode; park t53 at a level that rises with vin and r1
    six = {k: THRESHOLDS[k] + MODE_OFFSET for k in range(1, 64)}
    shifts = {12: mode_shift(12, 4, first, six), 40: mode_shift(40, 3, -second, six)}
    cells = bank(threshold=lambda k: shifts.get(k, six[k]),
                 parked_output=lambda k: "0.1 + 0.02 * v(vin) + 0.01 * v(r1)" if k == 53 else "1m")
    figures, _ = run_modes(cells, tmp_path)

    readings = {(4, 12): bound(six, 12, six[12] + first * LSB), (3, 40): bound(six, 40, six[40] - second * LSB)}
    worst = max(readings, key=readings.get)
    print(f"readings {readings}")
    assert readings[4, 12] != readings[3, 40]
    assert figures["vt_error_lsb"] == pytest.approx(readings[worst], abs=1e-5)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == worst

    # The 5-bit sweep ends three grid points above the bracket of t62, where r1 is high
    top = GRID_START + (grid_bracket(six[62]) + 3) * GRID_STEP
    assert figures["parked_max_v"] == pytest.approx(0.1 + 0.02 * top + 0.033, abs=1e-7)
    assert (figures["parked_max_bits"], figures["parked_max_k"]) == (5, 53)


def test_modes_clean_bank_reads_one_grid_step(tmp_path):
    six = {k: THRESHOLDS[k] + MODE_OFFSET for k in range(1, 64)}
    figures, _ = run_modes(bank(threshold=lambda k: six[k]), tmp_path)
    assert figures["vt_error_lsb"] == pytest.approx(bound(six, 2, six[2]), abs=1e-5)
    assert figures["vt_error_lsb"] == pytest.approx(GRID_STEP / LSB, rel=0.01)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (5, 2)


@pytest.mark.parametrize("k, size", [(8, -2.4), (56, 2.4)])
def test_modes_crossing_outside_its_span_fails(tmp_path, k, size):
    # t8 and t56 bound the 3-bit sweep, which ends two grid points below and three above their brackets
    six = {j: THRESHOLDS[j] + MODE_OFFSET for j in range(1, 64)}
    cells = bank(threshold=lambda j: mode_shift(k, 3, size, six) if j == k else six[j])
    figures, output = run_modes(cells, tmp_path)
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (3, k)
    assert f"3-bit mode: t{k} never rises" in output


def test_modes_output_parked_in_the_wrong_mode(tmp_path):
    # A group C slice that stays parked in 5-bit mode never crosses there
    cells = bank(threshold=lambda k: THRESHOLDS[k] + MODE_OFFSET).replace("v(on_c)", "v(on_d)")
    figures, _ = run_modes(cells, tmp_path)
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (5, 2)


@pytest.mark.parametrize("bottom, top, wide", [(None, 1.9873, False), (None, 1.9927, True), (0.9127, None, False),
                                              (0.9073, None, True), (None, 2.2773, True)])
def test_modes_wide_window_near_an_end(tmp_path, bottom, top, wide):
    # VT_1 and VT_63 moved, the rest spread evenly between them. The 6-bit sweep keeps to 0.1 V
    # beyond V_lo and V_hi while VT_1 and VT_63 lie more than two grid steps inside, and sweeps
    # 0.4 V beyond them otherwise.
    first = bottom or THRESHOLDS[1] + MODE_OFFSET
    last = top or THRESHOLDS[63] + MODE_OFFSET
    six = {k: first + (k - 1) * (last - first) / 62 for k in range(1, 64)}
    figures, _ = run_modes(bank(threshold=lambda k: six[k]), tmp_path)
    reach = 0.4 if wide else 0.1
    lines = (tmp_path / "modes6.txt").read_text().splitlines()
    assert float(lines[1].split()[0]) == pytest.approx(V_LO - reach, abs=1e-9)
    assert float(lines[-1].split()[0]) == pytest.approx(V_HI + reach, abs=1e-9)
    assert figures["vt_error_lsb"] == pytest.approx(bound(six, 2, six[2], V_LO - reach), abs=1e-5)


@pytest.mark.parametrize("k, level", [(1, V_LO - 0.405), (63, V_HI + 0.405)])
def test_modes_end_threshold_outside_the_wide_window_fails(tmp_path, k, level):
    six = {j: THRESHOLDS[j] + MODE_OFFSET for j in range(1, 64)}
    figures, output = run_modes(bank(threshold=lambda j: level if j == k else six[j]), tmp_path)
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (6, k)
    assert f"window error: 6-bit mode: t{k} never rises" in output


# Step and wake


EXACT = (1, 2, 3, 31, 32, 33, 61, 62, 63)


def offset(k):
    # Move every threshold off the coarse grid by its own amount, up to 0.4 mV
    return 0.4e-3 * math.sin(1.7 * k)


def steep_bank(threshold=lambda k: THRESHOLDS[k] + offset(k), dip=None):
    """A bank whose outputs switch over 7 uV of vin, as a slice's own output does.

    dip = (k, start, stop) pulls output k low again between two inputs."""
    lines = [f".subckt tiq_bank vin en r1 r0 {PORTS} vdd vss"]
    for name, rule in ENABLES.items():
        lines.append(f"bon_{name} on_{name} vss v = {{{rule} ? 1 : 0}}")
    for k in range(1, 64):
        rise = f"min(max((v(vin) - ({threshold(k)})) / 7e-6 + 0.5, 0), 1)"
        if dip and dip[0] == k:
            rise += f" * ((v(vin) > {dip[1]} && v(vin) < {dip[2]}) ? 0 : 1)"
        lines.append(f"bt{k} t{k} vss v = {{v(on_{group(k)}) * v(vdd) * {rise}}}")
    lines.append(".ends")
    return "\n".join(lines)


def read_source(folder, name, times_ns):
    from spicelib import RawRead
    raw = RawRead(folder / f"{name}.raw", traces_to_read="*", dialect="ngspice", verbose=False)
    time = raw.get_trace("time").get_wave(0) * 1e9
    return [float(np.interp(moment, time, raw.get_trace("v(src)").get_wave(0))) for moment in times_ns]


def check_thresholds(figures, truth):
    assert figures["coarse_bound"] == pytest.approx(5e-3)
    for k in range(1, 64):
        assert abs(figures[f"coarse{k}"] - truth(k)) <= figures["coarse_bound"]
    for k in EXACT:
        error = figures[f"vt{k}"] - truth(k)
        print(f"vt{k}: {error * 1e6:+.2f} uV, bound {figures[f'bound{k}'] * 1e6:.2f} uV")
        assert abs(error) <= figures[f"bound{k}"] <= 50e-6


def test_step_levels_half_an_lsb_from_the_thresholds(tmp_path):
    truth = lambda k: THRESHOLDS[k] + offset(k)
    figures = run_deck("step", steep_bank(), tmp_path)
    check_thresholds(figures, truth)

    # Each plateau, from the printed thresholds and within their bounds of the bank's own
    read = {k: figures[f"vt{k}"] for k in EXACT}
    half = (read[63] - read[1]) / 124
    true_half = (truth(63) - truth(1)) / 124
    plateaus = {1: (1, -1), 12: (63, 1), 27: (62, 1), 42: (62, -1), 77: (63, 1), 92: (1, -1), 107: (2, -1),
                122: (2, 1), 157: (32, -1), 172: (32, 1), 192: (32, -1)}
    levels = read_source(tmp_path, "step", plateaus)
    for (moment, (k, sign)), level in zip(plateaus.items(), levels):
        print(f"{moment} ns: {level:.9f} V, vt{k} {sign:+d} h")
        assert level == pytest.approx(read[k] + sign * half, abs=1e-9)
        assert abs(level - truth(k) - sign * true_half) <= figures[f"bound{k}"] + figures["bound1"] + figures["bound63"]


def test_wake_centres_of_codes(tmp_path):
    truth = lambda k: THRESHOLDS[k] + offset(k)
    figures = run_deck("wake", steep_bank(), tmp_path)
    check_thresholds(figures, truth)
    levels = read_source(tmp_path, "wake", (1, 95, 190))
    for k, level in zip((2, 32, 62), levels):
        assert level == pytest.approx((figures[f"vt{k}"] + figures[f"vt{k + 1}"]) / 2, abs=1e-9)


def run_failing(name, cells, folder):
    _, problems, log = deckrun.run_deck(HERE / f"{name}.sp", cells, folder)
    assert not problems
    assert not (folder / f"{name}.raw").exists()
    return log


@pytest.mark.parametrize("name", ["step", "wake"])
def test_output_that_never_rises_fails(tmp_path, name):
    cells = steep_bank().replace("bt40 t40 vss v = {", "bt40 t40 vss v = {0 * ")
    log = run_failing(name, cells, tmp_path)
    assert "threshold error: t40 does not rise once through VDD/2 between 0.6 V and 2.4 V" in log


def test_output_that_rises_twice_fails(tmp_path):
    cells = steep_bank(dip=(5, THRESHOLDS[5] + 0.05, THRESHOLDS[5] + 0.1))
    log = run_failing("step", cells, tmp_path)
    assert "threshold error: t5 does not rise once through VDD/2" in log


def test_dip_inside_a_coarse_bracket_fails(tmp_path):
    # t32 rises at 1.4512 V, falls back between 1.4521 V and 1.4529 V and rises again. No coarse
    # point lies in the dip, but the 0.5 mV points at 1.4525 V does.
    thresholds = lambda k: 1.4512 if k == 32 else THRESHOLDS[k] + offset(k)
    log = run_failing("step", steep_bank(thresholds, dip=(32, 1.4521, 1.4529)), tmp_path)
    assert "threshold error: t32 does not rise once between 1.45 V and 1.455 V" in log


H = (THRESHOLDS[63] + offset(63) - THRESHOLDS[1] - offset(1)) / 124


@pytest.mark.parametrize("moved, position, error", [
    (31, THRESHOLDS[32] + offset(32) - H - 1e-4, None),
    (31, THRESHOLDS[32] + offset(32) - H + 1e-4, "level error: up32 and down32 cross vt31 as well as vt32"),
    (3, THRESHOLDS[2] + offset(2) + H + 1e-4, None),
    (3, THRESHOLDS[2] + offset(2) + H - 1e-4, "level error: up2 and down2 cross vt3 as well as vt2"),
])
def test_one_code_step_near_a_neighbour(tmp_path, moved, position, error):
    thresholds = lambda k: position if k == moved else THRESHOLDS[k] + offset(k)
    if error:
        assert error in run_failing("step", steep_bank(thresholds), tmp_path)
    else:
        figures = run_deck("step", steep_bank(thresholds), tmp_path)
        assert figures[f"vt{moved}"] == pytest.approx(position, abs=figures[f"bound{moved}"])


@pytest.mark.parametrize("moved, shift, error", [
    (33, -0.3, "level error: code 32 is empty because vt33 lies at or below vt32"),
    (31, 0.45, None),
    (31, 0.55, "level error: the centre of code 32 lies below vt31"),
])
def test_wake_centre_outside_its_code(tmp_path, moved, shift, error):
    lsb = THRESHOLDS[33] + offset(33) - THRESHOLDS[32] - offset(32)
    base = THRESHOLDS[32] + offset(32)
    thresholds = lambda k: base + shift * lsb if k == moved else THRESHOLDS[k] + offset(k)
    if error:
        assert error in run_failing("wake", steep_bank(thresholds), tmp_path)
    else:
        run_deck("wake", steep_bank(thresholds), tmp_path)
        assert (tmp_path / "wake.raw").exists()
