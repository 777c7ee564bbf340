"""Tests of the planted thermometer short and standby open"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CASES = ROOT / "tests" / "cases" / "faults" / "layout_cases.py"
SHORT = ROOT / "faults" / "thermo_short.py"
OPEN = ROOT / "faults" / "standby_open.py"
VIEWS = ROOT / "build" / "views"
RING = "tiq_column_ring"
SELECTOR = "tiq_selector"
COPY = "tiq_selector_slice32"
S2_ACTIV = (4090, 1150, 5220, 2150)
BRIDGE = re.compile(r"Metal2 bridge from \(([\d.]+), ([\d.]+)\) to \(([\d.]+), ([\d.]+)\) um in (\S+);")


@pytest.fixture(scope="session")
def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path or not os.access(path, os.X_OK):
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return path


def built(tmp_path, cell):
    source = VIEWS / f"{cell}.gds"
    if not source.is_file():
        pytest.fail(f"{source.relative_to(ROOT)} is missing; make all builds it")
    path = tmp_path / f"{cell}.gds"
    shutil.copy(source, path)
    return path


@pytest.fixture
def ring(tmp_path):
    return built(tmp_path, RING)


def run(command):
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def facts(python, path, *cells):
    shapes = [word for cell in cells for word in ("--shapes", cell)]
    result = run([python, CASES, "facts", path, *shapes])
    assert result.returncode == 0
    return json.loads(result.stdout)


def alter(python, *words):
    assert run([python, CASES, *words]).returncode == 0


def bridge_of(result):
    match = BRIDGE.search(result.stdout)
    assert match, "no bridge reported"
    return tuple(round(float(value) * 1000) for value in match.groups()[:4]), match[5]


def overlaps(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


def joined(state, first, second):
    return any(first in group and second in group for group in state["metal2_nets"])


# Thermometer short

def test_short_joins_t31_and_t32_alone(klayout_python, ring):
    before = facts(klayout_python, ring)
    assert not joined(before, "t31", "t32")
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    after = facts(klayout_python, ring)
    assert ["t31", "t32"] in after["metal2_nets"]
    assert len(after["metal2_nets"]) == len(before["metal2_nets"]) - 1
    assert all(len(group) == 1 for group in after["metal2_nets"] if group != ["t31", "t32"])


def test_short_bridge_touches_both_wires(klayout_python, ring):
    before = facts(klayout_python, ring)
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    after = facts(klayout_python, ring)
    added = [box for box in after["top_metal2"] if box not in before["top_metal2"]]
    assert len(added) == 1
    assert len(after["top_metal2"]) == len(before["top_metal2"]) + 1
    bridge, cell = bridge_of(result)
    assert cell == RING
    assert tuple(added[0]) == bridge
    assert overlaps(bridge, before["wires"]["t31"])
    assert overlaps(bridge, before["wires"]["t32"])


def test_short_lies_right_of_the_column(klayout_python, ring):
    column = facts(klayout_python, ring)["placed"]["tiq_column"]
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    bridge, _ = bridge_of(result)
    assert bridge[0] >= column[2]


def test_short_touches_no_other_cell(klayout_python, ring):
    before = facts(klayout_python, ring)
    assert run([klayout_python, SHORT, ring]).returncode == 0
    after = facts(klayout_python, ring)
    for name, cell in before["cells"].items():
        if name != RING:
            assert after["cells"][name] == cell, name
    changed = [layer for layer in after["cells"][RING]["layers"]
               if after["cells"][RING]["layers"][layer] != before["cells"][RING]["layers"].get(layer)]
    assert changed == ["10/0"]


def test_short_twice_fails(klayout_python, ring):
    assert run([klayout_python, SHORT, ring]).returncode == 0
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 1
    assert "t31 and t32 are one Metal2 net already" in result.stdout


def test_short_in_any_top_cell(klayout_python, ring):
    alter(klayout_python, "rename", ring, "tiq_top")
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    assert bridge_of(result)[1] == "tiq_top"
    assert ["t31", "t32"] in facts(klayout_python, ring)["metal2_nets"]


def test_short_in_a_bank_above_the_ring(klayout_python, ring):
    alter(klayout_python, "bank", ring)
    before = facts(klayout_python, ring)
    assert before["top"] == "tiq_bank"
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    bridge, cell = bridge_of(result)
    assert cell == "tiq_bank"
    after = facts(klayout_python, ring)
    assert ["t31", "t32"] in after["metal2_nets"]
    assert after["cells"][RING] == before["cells"][RING]
    assert bridge[0] >= before["placed"][RING][2]


def test_short_keeps_m2b_from_a_wire_at_the_rule(klayout_python, ring):
    # A wire of its own exactly M2.b (0.21 um) left of the rightmost place leaves the bridge there
    alter(klayout_python, "block", ring, "--gap", "0.21")
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    assert bridge_of(result)[0][0] == 33890


def test_short_moves_past_a_wire_under_the_rule(klayout_python, ring):
    block = run([klayout_python, CASES, "block", ring, "--gap", "0.205"])
    assert block.returncode == 0
    left = int(re.search(r"Metal2 from (\d+) to", block.stdout)[1])
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 0
    bridge, _ = bridge_of(result)
    assert bridge[2] + 210 <= left
    assert ["t31", "t32"] in facts(klayout_python, ring)["metal2_nets"]


@pytest.mark.parametrize("label", ["t31", "t32"])
def test_short_without_a_label_fails(klayout_python, ring, label):
    alter(klayout_python, "unlabel", ring, label)
    before = ring.read_bytes()
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 1
    assert f"label {label} missing" in result.stdout
    assert ring.read_bytes() == before


@pytest.mark.parametrize("label", ["t31", "t32"])
def test_short_without_a_wire_fails(klayout_python, ring, label):
    alter(klayout_python, "unwire", ring, label)
    result = run([klayout_python, SHORT, ring])
    assert result.returncode == 1
    assert f"wire {label} missing" in result.stdout


def test_short_on_a_layout_without_outputs_fails(klayout_python, tmp_path):
    path = built(tmp_path, "tiq_slice32")
    result = run([klayout_python, SHORT, path])
    assert result.returncode == 1
    assert "label t31 missing" in result.stdout


# Standby open

def test_open_removes_the_contacts_of_s2_in_slice32(klayout_python, ring):
    before = facts(klayout_python, ring, SELECTOR)
    result = run([klayout_python, OPEN, ring])
    assert result.returncode == 0
    after = facts(klayout_python, ring, SELECTOR, COPY)
    original = after["cells"][SELECTOR]["layers"]["6/0"]["shapes"]
    damaged = after["cells"][COPY]["layers"]["6/0"]["shapes"]
    assert after["cells"][SELECTOR] == before["cells"][SELECTOR]
    assert after["cells"][COPY]["layers"]["6/0"]["count"] == before["cells"][SELECTOR]["layers"]["6/0"]["count"] - 3
    removed = [shape for shape in original if shape not in damaged]
    assert len(removed) == 3
    for shape in removed:
        corners = [int(value) for value in re.findall(r"-?\d+", shape)]
        xs, ys = corners[0::2], corners[1::2]
        assert S2_ACTIV[0] <= min(xs) and max(xs) <= S2_ACTIV[2]
        assert S2_ACTIV[1] <= min(ys) and max(ys) <= S2_ACTIV[3]
        assert max(xs) < (S2_ACTIV[0] + S2_ACTIV[2]) // 2, "only the column on the common node"
    assert all(shape in original for shape in damaged)


def test_open_touches_only_slice32(klayout_python, ring):
    before = facts(klayout_python, ring)
    assert run([klayout_python, OPEN, ring]).returncode == 0
    after = facts(klayout_python, ring)
    assert set(after["cells"]) == set(before["cells"]) | {COPY}
    for name, cell in before["cells"].items():
        if name != "tiq_slice32":
            assert after["cells"][name] == cell, name
    slice_before = before["cells"]["tiq_slice32"]
    slice_after = after["cells"]["tiq_slice32"]
    assert slice_after["layers"] == slice_before["layers"]
    assert slice_after["children"] == [child.replace(SELECTOR, COPY) for child in slice_before["children"]]
    copy = after["cells"][COPY]["layers"]
    original = before["cells"][SELECTOR]["layers"]
    assert [layer for layer in original if copy[layer] != original[layer]] == ["6/0"]


def test_open_in_a_lone_slice_damages_in_place(klayout_python, tmp_path):
    path = built(tmp_path, "tiq_slice32")
    before = facts(klayout_python, path)
    result = run([klayout_python, OPEN, path])
    assert result.returncode == 0
    after = facts(klayout_python, path)
    assert set(after["cells"]) == set(before["cells"])
    assert after["cells"][SELECTOR]["layers"]["6/0"]["count"] == before["cells"][SELECTOR]["layers"]["6/0"]["count"] - 3
    for name, cell in before["cells"].items():
        if name != SELECTOR:
            assert after["cells"][name] == cell, name


def test_open_in_a_bank_above_the_ring(klayout_python, ring):
    alter(klayout_python, "bank", ring)
    result = run([klayout_python, OPEN, ring])
    assert result.returncode == 0
    assert f"tiq_slice32 now places its own copy {COPY}" in result.stdout


def test_open_twice_fails(klayout_python, ring):
    assert run([klayout_python, OPEN, ring]).returncode == 0
    result = run([klayout_python, OPEN, ring])
    assert result.returncode == 1
    assert "found no S2 contacts" in result.stdout


def test_open_with_slice32_placed_twice_fails(klayout_python, ring):
    alter(klayout_python, "twice", ring, "tiq_slice32")
    before = ring.read_bytes()
    result = run([klayout_python, OPEN, ring])
    assert result.returncode == 1
    assert "places tiq_slice32 2 times, not once" in result.stdout
    assert ring.read_bytes() == before


def test_open_on_a_layout_without_slice32_fails(klayout_python, tmp_path):
    path = built(tmp_path, "tiq_slice1")
    result = run([klayout_python, OPEN, path])
    assert result.returncode == 1
    assert "has no cell tiq_slice32" in result.stdout


# Both scripts

@pytest.mark.parametrize("script", [SHORT, OPEN], ids=["thermo_short", "standby_open"])
def test_missing_file_fails(klayout_python, tmp_path, script):
    result = run([klayout_python, script, tmp_path / "nothere.gds"])
    assert result.returncode == 1
    assert "no such file" in result.stdout


@pytest.mark.parametrize("script", [SHORT, OPEN], ids=["thermo_short", "standby_open"])
def test_garbled_file_fails(klayout_python, tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    result = run([klayout_python, script, path])
    assert result.returncode == 1
    assert "as GDS" in result.stdout


@pytest.mark.parametrize("script", [SHORT, OPEN], ids=["thermo_short", "standby_open"])
def test_truncated_file_fails(klayout_python, ring, script):
    data = ring.read_bytes()
    ring.write_bytes(data[: len(data) // 2])
    result = run([klayout_python, script, ring])
    assert result.returncode == 1
    assert "as GDS" in result.stdout
