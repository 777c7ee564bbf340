"""Tests of rails.py on hand-written netlists"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rails

HERE = Path(__file__).resolve().parent
SCRIPT = HERE / "rails.py"
CASE = HERE.parents[1] / "tests" / "cases" / "rails" / "ladder.spice"
TIGHT = 1e-9


def run(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), *options, str(path)], capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return done, figures


def passes(path, *options):
    done, figures = run(path, *options)
    assert done.returncode == 0, done.stderr
    return figures


def fails(text, tmp_path, cause):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    done, figures = run(path)
    assert done.returncode == 1
    assert cause in done.stderr, done.stderr
    assert done.stdout == ""


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


def chain(order):
    """Each net a two-step chain from its port, a device at each step, listed in the given order"""
    lines = [".subckt chain vin vdd vss"]
    for net in ("vdd", "vss", "vin"):
        lines += [f"R{net}1 {net} {net}__near 1", f"R{net}2 {net}__near {net}__far 2"]
    devices = {
        "near": [f"X{net}n xs4_d xs4_g {net}__near xs4_b sg13_hv_nmos w=1u l=1u" for net in ("vdd", "vss", "vin")],
        "far": [f"X{net}f xs9_d xs9_g {net}__far xs9_b sg13_hv_nmos w=1u l=1u" for net in ("vdd", "vss", "vin")],
    }
    for step in order:
        lines += devices[step]
    return "\n".join(lines + [".ends chain", ""])


# hand answers


def test_ladder_bridge_and_stubs():
    figures = passes(CASE)

    # vdd: 1 || 9 + 0.5 at a, 4 || 6 + 0.2 at c
    assert float(figures["vdd_max_ohm"]) == pytest.approx(2.6, rel=TIGHT)
    assert figures["vdd_max_slice"] == "3"
    assert figures["vdd_max_node"] == "vdd__tc"
    assert figures["vdd_max_device"] == "X8"
    assert float(figures["vdd_min_ohm"]) == pytest.approx(1.4, rel=TIGHT)
    assert figures["vdd_min_slice"] == "1"

    # vss: the bridge reads 7/5 at t and 1 || 11/4 at a; t holds slice 2's bulk too
    assert float(figures["vss_max_ohm"]) == pytest.approx(7 / 5, rel=TIGHT)
    assert figures["vss_max_slice"] == "2,3"
    assert float(figures["vss_min_ohm"]) == pytest.approx(11 / 15, rel=TIGHT)
    assert figures["vss_min_slice"] == "decoder"
    assert figures["vss_min_device"] == "X5"

    # vin: 1 + 4 || 4 and 1 + 1000m
    assert float(figures["vin_max_ohm"]) == pytest.approx(3.0, rel=TIGHT)
    assert figures["vin_max_slice"] == "1"
    assert float(figures["vin_min_ohm"]) == pytest.approx(2.0, rel=TIGHT)
    assert figures["vin_min_slice"] == "2"


def test_without_bulk():
    figures = passes(CASE, "--without-bulk")
    assert float(figures["vss_max_ohm"]) == pytest.approx(7 / 5, rel=TIGHT)
    assert figures["vss_max_slice"] == "3"
    assert figures["vdd_max_slice"] == "3"


def test_each_slice():
    figures = passes(CASE, "--each-slice")
    expected = {
        "vdd_slice_1_max_ohm": 1.4, "vdd_slice_2_max_ohm": 2.35, "vdd_slice_3_max_ohm": 2.6,
        "vss_slice_2_max_ohm": 1.4, "vss_slice_3_max_ohm": 1.4, "vss_slice_decoder_max_ohm": 11 / 15,
        "vin_slice_1_max_ohm": 3.0, "vin_slice_2_max_ohm": 2.0,
    }
    for name, value in expected.items():
        assert float(figures[name]) == pytest.approx(value, rel=TIGHT), name
    assert not any(name.startswith("vdd_slice_decoder") for name in figures)


def test_far_terminal_behind_magic_substrate_resistor(tmp_path):
    path = tmp_path / "far.spice"
    path.write_text(edited("C1 ", "Rw19 vdd__c vdd__far 1e15\nX9 vdd__far xs3_g xs3_a vdd__tc sg13_hv_pmos w=1u l=1u\nC1 "))
    figures = passes(path)
    assert float(figures["vdd_max_ohm"]) == pytest.approx(1e15, rel=TIGHT)
    assert figures["vdd_max_node"] == "vdd__far"
    assert float(figures["vdd_min_ohm"]) == pytest.approx(1.4, rel=TIGHT)


# picks in both orders


@pytest.mark.parametrize("order", [("far", "near"), ("near", "far")])
def test_largest_and_smallest_in_either_order(tmp_path, order):
    path = tmp_path / "chain.spice"
    path.write_text(chain(order))
    figures = passes(path, "--each-slice")
    for net in ("vdd", "vss", "vin"):
        assert float(figures[f"{net}_max_ohm"]) == pytest.approx(3.0, rel=TIGHT)
        assert figures[f"{net}_max_slice"] == "9"
        assert float(figures[f"{net}_min_ohm"]) == pytest.approx(1.0, rel=TIGHT)
        assert figures[f"{net}_min_slice"] == "4"


@pytest.mark.parametrize("order", [("far", "near"), ("near", "far")])
def test_slice_largest_in_either_order(tmp_path, order):
    path = tmp_path / "chain.spice"
    path.write_text(chain(order).replace("xs4_", "xs9_"))
    figures = passes(path, "--each-slice")
    assert float(figures["vdd_slice_9_max_ohm"]) == pytest.approx(3.0, rel=TIGHT)
    assert float(figures["vdd_min_ohm"]) == pytest.approx(1.0, rel=TIGHT)


# failures


def test_missing_file(tmp_path):
    done, figures = run(tmp_path / "none.spice")
    assert done.returncode == 1
    assert "cannot read" in done.stderr
    assert done.stdout == ""


def test_no_subckt(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith((".subckt", "+", ".ends")))
    fails(text, tmp_path, "no .subckt")


def test_empty_file(tmp_path):
    fails("", tmp_path, "no .subckt")


def test_no_ends(tmp_path):
    fails(edited(".ends case", ""), tmp_path, "no .ends")


def test_second_subckt(tmp_path):
    fails(edited("C1 ", ".subckt inner a b\nC1 "), tmp_path, "second .subckt")


@pytest.mark.parametrize("value", ["abc", "0.5x", "0.5.1", "-0.5", "nan"])
def test_unparsable_value(tmp_path, value):
    fails(edited("vdd__ta 0.5", f"vdd__ta {value}"), tmp_path, f"the value '{value}', which is not a number")


@pytest.mark.parametrize("value", ["0", "0.0e3"])
def test_zero_value(tmp_path, value):
    fails(edited("vdd__ta 0.5", f"vdd__ta {value}"), tmp_path, "not a positive resistance")


def test_resistor_without_value(tmp_path):
    fails(edited("Rw5 vdd__a vdd__ta 0.5", "Rw5 vdd__a vdd__ta"), tmp_path, "Rw5 has no value")


def test_island_not_connected(tmp_path):
    fails(edited("C1 ", "Rw19 vin__y vin__z 1\nC1 "), tmp_path, "vin: 2 node(s) not connected to the port node vin")


def test_terminal_without_resistor(tmp_path):
    fails(edited("C1 ", "X9 xs2_g en vin__w vss__t sg13_hv_nmos w=1u l=1u\nC1 "), tmp_path,
          "vin: 1 node(s) not connected to the port node vin, first vin__w")


def test_port_node_without_resistor(tmp_path):
    fails(edited("Rw15 vin vin__x 1\n", ""), tmp_path, "vin: no resistor reaches the port node vin")


def test_resistor_between_nets(tmp_path):
    fails(edited("C1 ", "Rw19 vdd__a vss__a 1\nC1 "), tmp_path, "Rw19 joins nets vdd and vss")


def test_net_without_resistor(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("Rw15", "Rw16", "Rw17", "Rw18")))
    fails(text, tmp_path, "vin has no resistor")


def test_net_not_a_port(tmp_path):
    fails(edited("+ vdd vss", "+ vdd"), tmp_path, "vss is not a port")


def test_net_without_terminal(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("X6", "X7")))
    fails(text, tmp_path, "vin: no device terminal")


def test_device_in_two_slices(tmp_path):
    fails(edited("X3 xs3_d xs3_g", "X3 xs4_d xs3_g"), tmp_path, "device X3 joins slices 3, 4")


def test_unknown_element(tmp_path):
    fails(edited("C1 ", "M1 vdd__a xs1_g xs1_d vdd__a nmos\nC1 "), tmp_path, "cannot read 'M1'")


def test_inaccurate_solve(monkeypatch):
    monkeypatch.setattr(rails.np.linalg, "solve", lambda matrix, right: np.ones_like(right))
    with pytest.raises(rails.RailsError, match="the solve is inaccurate"):
        rails.measure(CASE.read_text())
