"""Tests of the primitive decks on ideal cells"""

import math
import os
import re
from pathlib import Path

import pytest

import deckrun

HERE = Path(__file__).resolve().parent


def run_deck(name, cells, folder, params="", spiceinit=None):
    figures, problems, _ = deckrun.run_deck(HERE / f"{name}.sp", cells, folder, params, spiceinit)
    return figures, problems


def targets():
    text = (HERE / "slice_targets.inc").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


# Slices

SLICES = (1, 32, 63)


def slice_cells(centres, width=0.01, rising=True):
    lines = []
    for k, centre in zip(SLICES, centres):
        lines += [f".subckt tiq_slice{k} vin sel selb t vdd vss", f"bt t vss v = {{{logistic(centre, width, rising)}}}",
                  "rt t vss 1meg", ".ends"]
    return "\n".join(lines)


def logistic(centre, width=0.01, rising=True):
    sign = "-" if rising else ""
    return f"3.3 / (1 + exp({sign}(v(vin) - {centre}) / {width}))"


def test_slice_thresholds(tmp_path):
    centres = (1.1113, 1.4497, 1.7885)
    figures, problems = run_deck("slice_vt", slice_cells(centres), tmp_path)
    assert not problems
    given = targets()
    for k, centre in zip(SLICES, centres):
        assert figures[f"vt{k}_v"] == pytest.approx(centre, abs=10e-6)
        assert figures[f"vt{k}_error_mv"] == pytest.approx((figures[f"vt{k}_v"] - given[f"target{k}"]) * 1000, abs=1e-3)
        assert figures[f"vt{k}_sized_mv"] == pytest.approx((figures[f"vt{k}_v"] - given[f"sized{k}"]) * 1000, abs=1e-3)


def test_slice_thresholds_follow_the_supply(tmp_path):
    # The output swing stays 3.3 V while VDD/2 drops to 1.5 V
    figures, problems = run_deck("slice_vt", slice_cells((1.1, 1.5, 1.8), 0.02), tmp_path, ".param vdd=3.0")
    assert not problems
    assert figures["vt32_v"] == pytest.approx(1.5 + 0.02 * math.log(1.5 / 1.8), abs=10e-6)


def test_slice_with_falling_output_fails(tmp_path):
    _, problems = run_deck("slice_vt", slice_cells((1.1, 1.5, 1.8), rising=False), tmp_path)
    assert any("coarse1" in problem for problem in problems)


@pytest.mark.parametrize("centre", [0.58, 2.42])
def test_slice_crossing_outside_the_coarse_sweep_fails(tmp_path, centre):
    _, problems = run_deck("slice_vt", slice_cells((1.1, centre, 1.8), 0.002), tmp_path)
    assert any("coarse32" in problem for problem in problems)


def test_slice_crossing_inside_the_coarse_sweep(tmp_path):
    figures, problems = run_deck("slice_vt", slice_cells((1.1, 1.5, 2.39), 0.002), tmp_path)
    assert not problems and figures["vt63_v"] == pytest.approx(2.39, abs=10e-6)


def test_sized_thresholds_hold_on_the_schematic(tmp_path):
    # The sizer's readings are a figure that signoff does not simulate: the bench must find
    # them again on the generated netlists within 0.5 mV at tt.
    views = HERE.parents[1] / "build" / "views"
    cells = "\n".join([".lib cornerMOShv.lib mos_tt"] + [(views / f"tiq_slice{k}.spice").read_text() for k in SLICES])
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    figures, problems = run_deck("slice_vt", cells, tmp_path, spiceinit=spiceinit)
    assert not problems
    for k in SLICES:
        print(f"slice {k}: VT {figures[f'vt{k}_v']:.6f} V, {figures[f'vt{k}_sized_mv']:+.4f} mV from the sizer, "
              f"{figures[f'vt{k}_error_mv']:+.4f} mV from its target")
        assert abs(figures[f"vt{k}_sized_mv"]) <= 0.5


# Selector


def selector_cell(resistance):
    return "\n".join([".subckt tiq_selector in_a in_b common on_a off_a on_b vdd vss",
                      f"bron common in_a i = {{(v(common) - v(in_a)) / ({resistance})}}", ".ends"])


@pytest.mark.parametrize("resistance", ["1000 + 500 * (v(in_a) - 1)", "1450 - 500 * (v(in_a) - 1)"])
def test_selector_worst_in_either_order(tmp_path, resistance):
    figures, problems = run_deck("selector_ron", selector_cell(resistance), tmp_path)
    assert not problems
    assert figures["ron_max_ohm"] == pytest.approx(1450, rel=1e-3)
    assert figures["ron_min_ohm"] == pytest.approx(1000, rel=1e-3)


def test_selector_hump(tmp_path):
    figures, problems = run_deck("selector_ron", selector_cell("800 + 400 * exp(-((v(in_a) - 1.45) / 0.1) ** 2)"), tmp_path)
    assert not problems
    assert figures["ron_max_ohm"] == pytest.approx(1200, rel=1e-3)
    assert figures["ron_min_ohm"] == pytest.approx(800, rel=1e-3)


# Inverter


INVERTER = "\n".join([".subckt tiq_booster in out vdd vss",
                      "bdrive drive vss v = {v(vdd) / (1 + exp((v(in) - 1.4) / 0.01))}",
                      "rdrive drive out 10k", ".ends"])


def test_inverter_threshold_and_delay(tmp_path):
    figures, problems = run_deck("inverter_vm", INVERTER, tmp_path)
    assert not problems

    # Solve x = f(x) for the self-biased threshold
    low, high = 0.0, 3.3
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if 3.3 / (1 + math.exp((middle - 1.4) / 0.01)) > middle else (low, middle)
    assert figures["vm_v"] == pytest.approx(low, abs=1e-4)
    assert figures["t_pd_ns"] == pytest.approx(10e3 * 20e-15 * math.log(2) * 1e9, rel=0.02)
    assert figures["t_phl_s"] < figures["t_plh_s"]


def test_missing_inverter_fails(tmp_path):
    _, problems = run_deck("inverter_vm", "", tmp_path)
    assert problems


# Single device


def mos_cell(pmos):
    # Square law with beta = 2e-4 A/V^2 and Vt = 0.6 V
    drive = "v(s, g)" if pmos else "v(g, s)"
    source, drain = ("s", "d") if pmos else ("d", "s")
    return "\n".join([".subckt hvn_w2_l1_f1 d g s b", f"bid {source} {drain} i = {{1e-4 * max({drive} - 0.6, 0) ** 2}}", ".ends"])


@pytest.mark.parametrize("pmos", [False, True])
def test_device_current_and_threshold(tmp_path, pmos):
    params = f".param polarity={-1 if pmos else 1} mos_w=2u mos_l=0.5u"
    figures, problems = run_deck("mos_id", mos_cell(pmos), tmp_path, params)
    assert not problems
    assert figures["id_sat_ua"] == pytest.approx(1e-4 * 2.7**2 * 1e6, rel=1e-5)
    assert figures["vt_v"] == pytest.approx(0.6 + math.sqrt(2 * 400e-9 / 2e-4), abs=2e-3)


def test_device_that_never_reaches_the_threshold_current_fails(tmp_path):
    cell = ".subckt hvn_w2_l1_f1 d g s b\nrleak d s 1e12\n.ends"
    _, problems = run_deck("mos_id", cell, tmp_path)
    assert any("vt_v" in problem for problem in problems)
