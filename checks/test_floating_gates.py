"""Tests of the floating-gate check"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "floating_gates.py"
SCHEMATIC = ROOT / "views" / "tiq_bank.spice"
EXTRACTED_SLICE = ROOT / "tests" / "cases" / "gates" / "tiq_slice1_extracted.spice"

INVERTER = """
.subckt inv in out vdd vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XM2 out in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends inv
"""


def run(tmp_path, text, *options, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return run_file(path, *options)


def run_file(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def floating_nets(result):
    return re.findall(r"^floating gate: (\S+) \(gate of (\S+),", result.stdout, re.M)


def pair(link):
    """An inverter whose output reaches a second inverter's input only by `link`."""
    return INVERTER + f"""
.subckt pair in out vdd vss
Xfirst in mid vdd vss inv
{link}
Xsecond far out vdd vss inv
.ends pair
"""


# Bank schematic

def test_schematic_passes():
    result = run_file(SCHEMATIC)
    assert result.returncode == 0

    # 34 decoder devices and 11 in each of 63 slices; gates on en r1 r0, a to db, the decoder's
    # ga to gd and each slice's g a b1 b2
    assert "tiq_bank has 727 devices, 267 gate nets checked, none floats" in result.stdout


def test_cut_slice_fails_naming_it(tmp_path):
    text = SCHEMATIC.read_text()
    cut = re.sub(r"(\.subckt tiq_slice5 .*?\nXcomp )g ", r"\1g_cut ", text, count=1, flags=re.S)
    assert cut != text
    result = run(tmp_path, cut)
    assert result.returncode == 1
    assert floating_nets(result) == [("xs5.g_cut", "xs5.xcomp.xm1")]
    assert "1 of 267 gate nets float in tiq_bank" in result.stdout


# Extracted slice

def test_extracted_slice_passes():
    result = run_file(EXTRACTED_SLICE)
    assert result.returncode == 0
    assert "tiq_slice1 has 20 devices, 11 gate nets checked, none floats" in result.stdout


def test_extracted_slice_without_gate_wires_fails(tmp_path):
    # Rw147 and Rw148 are the only wire resistors from the selector side to the comparator gates X2 and X6
    lines = EXTRACTED_SLICE.read_text().splitlines()
    kept = [line for line in lines if not re.match(r"Rw14[78] ", line)]
    assert len(kept) == len(lines) - 2
    result = run(tmp_path, "\n".join(kept) + "\n")
    assert result.returncode == 1
    assert floating_nets(result) == [("g", "x2")]


# Resistors, capacitors, ports

def test_gate_through_resistors_to_drain_passes(tmp_path):
    result = run(tmp_path, pair("R1 mid wire 12.5\nR2 wire far r=3.1"))
    assert result.returncode == 0
    assert "pair has 4 devices, 2 gate nets checked" in result.stdout


def test_gate_through_capacitor_only_fails(tmp_path):
    result = run(tmp_path, pair("C1 mid far 1f"))
    assert result.returncode == 1
    assert floating_nets(result) == [("far", "xsecond.xm1")]


def test_gate_one_resistor_short_of_drain_fails(tmp_path):
    result = run(tmp_path, pair("R1 mid wire 12.5\nC2 wire far 1f"))
    assert result.returncode == 1
    assert floating_nets(result) == [("far", "xsecond.xm1")]


def test_gate_on_top_port_passes(tmp_path):
    result = run(tmp_path, INVERTER)
    assert result.returncode == 0
    assert "inv has 2 devices, 1 gate nets checked" in result.stdout


def test_gate_through_resistor_to_top_port_passes(tmp_path):
    result = run(tmp_path, pair("R1 far vdd 1k"))
    assert result.returncode == 0


def test_gate_on_source_passes(tmp_path):
    text = """
.subckt follower in out vdd vss
XM1 vdd in mid vss sg13_hv_nmos w=1u l=0.45u ng=1
XM2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends follower
"""
    result = run(tmp_path, text)
    assert result.returncode == 0
    assert "follower has 2 devices, 2 gate nets checked" in result.stdout


def test_gate_on_an_island_of_channels_fails(tmp_path):
    # The gate reaches a drain, but that device's channel leads nowhere near a port
    text = """
.subckt cell in out vdd vss
XM1 island in island2 vss sg13_hv_nmos w=1u l=0.45u ng=1
XM2 out island vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends cell
"""
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert floating_nets(result) == [("island", "xm2")]


def test_gate_on_bulk_only_fails(tmp_path):
    text = """
.subckt cell in out vdd vss
XM1 out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XM2 out well vdd well sg13_hv_pmos w=2u l=0.45u ng=1
.ends cell
"""
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert floating_nets(result) == [("well", "xm2")]


def test_gate_on_ground_passes(tmp_path):
    text = INVERTER + """
.subckt tied out vdd vss
Xinv 0 out vdd vss inv
.ends tied
"""
    result = run(tmp_path, text)
    assert result.returncode == 0


def test_every_floating_net_is_listed(tmp_path):
    text = INVERTER + """
.subckt two out1 out2 vdd vss
Xone open1 out1 vdd vss inv
Xtwo open2 out2 vdd vss inv
.ends two
"""
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert floating_nets(result) == [("open1", "xone.xm1"), ("open2", "xtwo.xm1")]


# Top cell

def test_default_top_is_last_subckt(tmp_path):
    text = pair("C1 mid far 1f")
    assert run(tmp_path, text).returncode == 1
    assert run(tmp_path, text, "--top", "inv").returncode == 0


def test_default_top_is_tiq_bank_when_defined(tmp_path):
    text = INVERTER.replace("inv", "tiq_bank") + """
.subckt spare out vdd vss
XM1 out open vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends spare
"""
    result = run(tmp_path, text)
    assert result.returncode == 0
    assert "tiq_bank has 2 devices" in result.stdout
    assert run(tmp_path, text, "--top", "spare").returncode == 1


# Netlist forms

def test_continuations_comments_and_case(tmp_path):
    text = """* a title comment
.SUBCKT Inv IN OUT VDD VSS
XM1 OUT IN
+ VSS VSS sg13_HV_nmos W = 1u L=0.45u ; inline comment
* a comment between continuation lines
+ ng=1
XM2 out in vdd vdd sg13_hv_pmos w=2u l=0.45u $ another comment
.ENDS INV
.end
"""
    result = run(tmp_path, text)
    assert result.returncode == 0
    assert "inv has 2 devices, 1 gate nets checked" in result.stdout


def test_mos_lines_and_lv_devices(tmp_path):
    text = """
.param width=1u
.subckt cell in out vdd vss
M1 out in vss vss sg13_lv_nmos w=width l=0.13u
M2 out open vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3 out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends cell
"""
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert floating_nets(result) == [("open", "m2")]


# Refused input

def test_missing_file_fails(tmp_path):
    result = run_file(tmp_path / "nothere.spice")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def calling(line):
    return INVERTER + f".subckt top a vdd vss\n{line}\n.ends top\n"


@pytest.mark.parametrize("text, message", [
    pytest.param("", "no .subckt", id="empty"),
    pytest.param("this is not a netlist\n", "outside a .subckt", id="not_spice"),
    pytest.param("+ XM1 a b c d sg13_hv_nmos\n", "continuation line with no line above it", id="leading_continuation"),
    pytest.param(calling("Xinv a b vdd vss nokit"), "which the netlist does not define", id="unknown_subcircuit"),
    pytest.param(calling("Xcap a b vdd vss sg13_hv_svaricap"), "does not define", id="varicap"),
    pytest.param(INVERTER.replace(".ends inv", ""), "has no .ends", id="no_ends"),
    pytest.param(INVERTER + ".ends inv\n", ".ends outside a .subckt", id="stray_ends"),
    pytest.param(INVERTER.replace(".ends inv", ".ends other"), "closes .subckt inv", id="ends_other_name"),
    pytest.param(".subckt outer a\n" + INVERTER + ".ends outer\n", ".subckt inside .subckt outer", id="nested_subckt"),
    pytest.param(INVERTER + INVERTER, "defined twice", id="defined_twice"),
    pytest.param(calling("Xinv a b vdd inv"), "gives 3 nodes to the 4 ports of inv", id="instance_node_count"),
    pytest.param(INVERTER.replace("out in vss vss", "out in vss"), "gives sg13_hv_nmos 3 nodes", id="device_node_count"),
    pytest.param(".subckt cell a b c\nM1 a b c nmos w=1u\n.ends cell\n", "not d g s b", id="mos_line_node_count"),
    pytest.param(".subckt cell a b\nR1 a b 1k\n.ends cell\n", "holds no MOS", id="no_mos"),
    pytest.param(".subckt cell a b\nR1 a\n.ends cell\n", "needs two nodes", id="resistor_one_node"),
    pytest.param(INVERTER.replace("XM2", "V1 in 0 1\nXM2"), "does not read (only X, M, R and C)", id="voltage_source"),
    pytest.param(".include other.spice\n" + INVERTER, ".include is not read", id="include"),
    pytest.param(".lib cornerMOShv.lib mos_tt\n" + INVERTER, ".lib is not read", id="lib"),
    pytest.param(".global vdd\n" + INVERTER, ".global is not read", id="global"),
    pytest.param(".tran 1n 1u\n" + INVERTER, "unknown card .tran", id="analysis_card"),
    pytest.param(".subckt loop a vdd vss\nXM1 a a vss vss sg13_hv_nmos\nXagain a vdd vss loop\n.ends loop\n",
                 "inside itself", id="recursive"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    result = run(tmp_path, text)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def test_unknown_top_fails(tmp_path):
    result = run(tmp_path, INVERTER, "--top", "nokit")
    assert result.returncode == 2
    assert "top cell nokit is not defined" in result.stderr


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_bytes(b"\xff\xfe\x00\x81 not text")
    result = run_file(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
