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
        # A linear ramp through VDD/2 over 20 mV, so the interpolated crossing is exact
        rise = f"v(vdd) * min(max((v(vin) - ({threshold(k)})) / 0.02 + 0.5, 0), 1)"
        lines.append(f"bt{k} t{k} vss v = {{{on} * {rise} + (1 - {on}) * ({parked_output(k)})}}")
        lines.append(f"bi{k} vdd vss i = {{{on} * ({active_current(k)}) + (1 - {on}) * ({parked_current(k)})}}")
    lines += [f"bdecoder vdd vss i = {{{decoder_current}}}", ".ends"]
    return "\n".join(lines)


def run_deck(name, cells, folder, params="", spiceinit=None):
    figures, problems, _ = deckrun.run_deck(HERE / f"{name}.sp", cells, folder, params, spiceinit)
    assert not problems
    return figures


# Supply


def bump(k):
    return 40e-6 + 1e-6 * k


def leak(k):
    return 1e-9 * k


def slice_current(k, vin, on):
    return bump(k) * np.exp(-((vin - THRESHOLDS[k]) / 0.04) ** 2) if on else leak(k)


# The B-source currents settle only to reltol between sweep points, so the supply tests tighten it
TIGHT = ".options reltol=1e-7 abstol=1e-15"


def supply_bank():
    return bank(active_current=lambda k: f"{bump(k)} * exp(-((v(vin) - {THRESHOLDS[k]}) / 0.04) ** 2)",
                parked_current=lambda k: f"{leak(k)}", decoder_current="2u")


def test_supply_mean_ratio_and_peak(tmp_path):
    figures = run_deck("supply", supply_bank(), tmp_path, TIGHT)

    # Sum the slices on the same 2 mV grid
    vin = np.linspace(V_LO, V_HI, math.ceil((V_HI - V_LO) / 2e-3 - 1e-6) + 1)
    six = 2e-6 + sum(slice_current(k, vin, True) for k in range(1, 64))
    four = 2e-6 + sum(slice_current(k, vin, active(k, 4)) for k in range(1, 64))
    print(f"{len(vin)} points, i6 {six.mean() * 1e3:.6f} mA, i4 {four.mean() * 1e3:.6f} mA")
    assert figures["i6_ma"] == pytest.approx(six.mean() * 1e3, rel=1e-5)
    assert figures["i4_ma"] == pytest.approx(four.mean() * 1e3, rel=1e-5)
    assert figures["i4_ratio_pct"] == pytest.approx(100 * four.mean() / six.mean(), rel=1e-5)
    assert figures["i6_peak_ma"] == pytest.approx(six.max() * 1e3, rel=1e-5)


@pytest.mark.parametrize("step", ["2m", "7m", "0.3"])
def test_supply_sweep_includes_both_ends(tmp_path, step):
    # A current linear in vin has the mid-range value as its mean on any uniform grid with both ends
    cells = bank(active_current=lambda k: "1u + 1u * v(vin)")
    figures = run_deck("supply", cells, tmp_path, f".param supply_step={step}\n{TIGHT}")
    assert figures["i6_ma"] == pytest.approx(63e-3 * (1 + (V_LO + V_HI) / 2), rel=1e-6)
    assert figures["i4_ma"] == pytest.approx(15e-3 * (1 + (V_LO + V_HI) / 2), rel=1e-6)
    assert figures["i6_peak_ma"] == pytest.approx(63e-3 * (1 + V_HI), rel=1e-6)


def test_supply_at_one_input(tmp_path):
    figures = run_deck("supply", supply_bank(), tmp_path, f".param v_lo=1.45 v_hi=1.45\n{TIGHT}")
    six = 2e-6 + sum(slice_current(k, 1.45, True) for k in range(1, 64))
    four = 2e-6 + sum(slice_current(k, 1.45, active(k, 4)) for k in range(1, 64))
    assert figures["i6_ma"] == pytest.approx(six * 1e3, rel=1e-5)
    assert figures["i6_peak_ma"] == pytest.approx(six * 1e3, rel=1e-5)
    assert figures["i4_ratio_pct"] == pytest.approx(100 * four / six, rel=1e-5)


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


def run_modes(cells, folder):
    run_deck("modes", cells, folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(HERE.parent / "post" / "modes.py")], capture_output=True, text=True,
                          env=environment)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def mode_shift(k, bits, size):
    r1, r0 = {6: (1, 1), 5: (1, 0), 4: (0, 1), 3: (0, 0)}[bits]
    rule = f"(v(r1) > 1.65) == {r1} && (v(r0) > 1.65) == {r0}"
    return lambda j: f"{THRESHOLDS[j]} + ({rule} ? {size * LSB} : 0)" if j == k else THRESHOLDS[j]


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_modes_worst_distance_and_parked_output(tmp_path, first, second):
    # Move t12 in 4-bit mode and t40 in 3-bit mode; park t53 at a level that rises with vin and r1
    shifts = {12: mode_shift(12, 4, first), 40: mode_shift(40, 3, -second)}
    cells = bank(threshold=lambda k: shifts[k](k) if k in shifts else THRESHOLDS[k],
                 parked_output=lambda k: "0.1 + 0.02 * v(vin) + 0.01 * v(r1)" if k == 53 else "1m")
    figures = run_modes(cells, tmp_path)

    # Endpoint LSB of the 6-bit thresholds
    distance = max(first, second) * LSB / ((THRESHOLDS[63] - THRESHOLDS[1]) / 62)
    assert figures["vt_error_lsb"] == pytest.approx(distance, abs=1e-4)
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == ((4, 12) if first > second else (3, 40))
    assert figures["parked_max_v"] == pytest.approx(0.1 + 0.02 * 2.4 + 0.033, abs=1e-7)
    assert (figures["parked_max_bits"], figures["parked_max_k"]) == (5, 53)


def test_modes_output_parked_in_the_wrong_mode(tmp_path):
    # A group C slice that stays parked in 5-bit mode never crosses there
    cells = bank().replace("v(on_c)", "v(on_d)")
    figures = run_modes(cells, tmp_path)
    assert figures["vt_error_lsb"] == 1000
    assert (figures["vt_error_bits"], figures["vt_error_k"]) == (5, 2)
