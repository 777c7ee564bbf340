"""Tests of the planted guard-ring faults"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CHECK = HERE / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "ring" / "make_cases.py"
REMOVED = ROOT / "faults" / "ring_removed.py"
SPACING = ROOT / "faults" / "ring_spacing_cut.py"
BUILT = ROOT / "build" / "views" / "tiq_column_ring.gds"
BANK = ROOT / "build" / "views" / "tiq_bank.gds"


@pytest.fixture(scope="session")
def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path or not os.access(path, os.X_OK):
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return path


@pytest.fixture
def stand_in(klayout_python, tmp_path):
    path = tmp_path / "tiq_column_ring.gds"
    assert run([klayout_python, CASES, "synthetic", "stand_in", path]).returncode == 0
    return path


@pytest.fixture
def built_copy(tmp_path):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing; make all builds it")
    path = tmp_path / "built.gds"
    shutil.copy(BUILT, path)
    return path


def run(command):
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def summary(python, path):
    """{layer: (column, top inside, top outside)} areas, the least Activ gap, (contacts, merged) and labels."""
    result = run([python, CASES, "summary", path])
    assert result.returncode == 0
    areas = {match[0]: tuple(int(value) for value in match[1:])
             for match in re.findall(r"layer (\S+): column (\d+) nm2, top inside (\d+) nm2, top outside (\d+) nm2",
                                     result.stdout)}
    gap = re.search(r"activ gap: (.*)", result.stdout)[1]
    contacts = tuple(int(value) for value in re.search(r"contacts: (\d+) shapes, (\d+) after merging", result.stdout).groups())
    labels = re.search(r"labels: (.*)", result.stdout)[1].split()
    return areas, gap, contacts, labels


# Ring removed

def test_ring_removed_leaves_the_column(klayout_python, stand_in):
    before, _, _, _ = summary(klayout_python, stand_in)
    result = run([klayout_python, REMOVED, stand_in])
    assert result.returncode == 0
    after, gap, _, labels = summary(klayout_python, stand_in)
    for layer in ("1/0", "14/0", "6/0", "8/0", "8/2"):
        assert after[layer][0] == before[layer][0]
        assert after[layer][1] == before[layer][1]
        assert after[layer][2] == 0
    assert gap == "none under 5 um"
    assert labels == ["vdd"]


def test_ring_removed_is_caught(klayout_python, stand_in):
    assert run([klayout_python, CHECK, stand_in]).returncode == 0
    assert run([klayout_python, REMOVED, stand_in]).returncode == 0
    result = run([klayout_python, CHECK, stand_in])
    assert result.returncode == 1
    assert "guard ring missing" in result.stdout


def test_ring_removed_from_the_built_cell_is_caught(klayout_python, built_copy):
    assert run([klayout_python, REMOVED, built_copy]).returncode == 0
    result = run([klayout_python, CHECK, built_copy])
    assert result.returncode == 1
    assert "guard ring missing" in result.stdout


def test_ring_removed_twice_fails(klayout_python, stand_in):
    assert run([klayout_python, REMOVED, stand_in]).returncode == 0
    result = run([klayout_python, REMOVED, stand_in])
    assert result.returncode == 1
    assert "no ring to remove" in result.stdout


def test_ring_removed_needs_the_column(klayout_python, tmp_path):
    path = tmp_path / "no_column.gds"
    assert run([klayout_python, CASES, "synthetic", "no_column", path]).returncode == 0
    result = run([klayout_python, REMOVED, path])
    assert result.returncode == 1
    assert "places tiq_column 0 times, not once" in result.stdout


@pytest.mark.parametrize("script", [REMOVED, SPACING], ids=["ring_removed", "ring_spacing_cut"])
def test_missing_file_fails(klayout_python, tmp_path, script):
    result = run([klayout_python, script, tmp_path / "nothere.gds"])
    assert result.returncode == 1
    assert "no such file" in result.stdout


@pytest.mark.parametrize("script", [REMOVED, SPACING], ids=["ring_removed", "ring_spacing_cut"])
def test_garbled_file_fails(klayout_python, tmp_path, script):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    result = run([klayout_python, script, path])
    assert result.returncode == 1
    assert "as GDS" in result.stdout


# Ring spacing cut

def test_spacing_cut_makes_the_gap(klayout_python, stand_in):
    _, gap, _, _ = summary(klayout_python, stand_in)
    assert gap == "1.100 um"
    result = run([klayout_python, SPACING, stand_in])
    assert result.returncode == 0
    assert "moved the ring's bottom side up by 1.000 um, its Activ now 0.100 um from tiq_column's Activ" in result.stdout
    _, gap, _, _ = summary(klayout_python, stand_in)
    assert gap == "0.100 um"


def test_spacing_cut_leaves_the_corners(klayout_python, stand_in):
    # The left and right rows run through the corners, where the moved bottom side must not land on them
    _, _, before, _ = summary(klayout_python, stand_in)
    assert run([klayout_python, SPACING, stand_in]).returncode == 0
    _, _, after, _ = summary(klayout_python, stand_in)
    assert after == before
    assert after[0] == after[1]


def test_spacing_cut_on_the_built_cell(klayout_python, built_copy):
    result = run([klayout_python, SPACING, built_copy])
    assert result.returncode == 0
    assert "its Activ now 0.100 um from tiq_column's Activ" in result.stdout
    _, gap, _, _ = summary(klayout_python, built_copy)
    assert gap == "0.100 um"


def test_spacing_cut_is_left_to_drc(klayout_python, stand_in):
    # The ring stays closed and tied, so only DRC sees the gap
    assert run([klayout_python, SPACING, stand_in]).returncode == 0
    assert run([klayout_python, CHECK, stand_in]).returncode == 0


def test_spacing_cut_just_under_the_rule(klayout_python, stand_in):
    result = run([klayout_python, SPACING, "--gap", "0.205", stand_in])
    assert result.returncode == 0
    _, gap, _, _ = summary(klayout_python, stand_in)
    assert gap == "0.205 um"


@pytest.mark.parametrize("gap", ["0.21", "0", "-0.05"])
def test_spacing_cut_outside_the_rule_is_refused(klayout_python, stand_in, gap):
    before = stand_in.read_bytes()
    result = run([klayout_python, SPACING, "--gap", gap, stand_in])
    assert result.returncode == 1
    assert "does not lie between 0 and Act.b (0.21 um)" in result.stdout
    assert stand_in.read_bytes() == before


def test_spacing_cut_twice_is_refused(klayout_python, stand_in):
    assert run([klayout_python, SPACING, stand_in]).returncode == 0
    result = run([klayout_python, SPACING, stand_in])
    assert result.returncode == 1
    assert "lies within 0.100 um of tiq_column's Activ already" in result.stdout


def test_spacing_cut_without_a_ring_is_refused(klayout_python, stand_in):
    assert run([klayout_python, REMOVED, stand_in]).returncode == 0
    result = run([klayout_python, SPACING, stand_in])
    assert result.returncode == 1
    assert "found no ring" in result.stdout


@pytest.fixture
def bank_copy(tmp_path):
    if not BANK.is_file():
        pytest.fail(f"{BANK.relative_to(ROOT)} is missing; make all builds it")
    path = tmp_path / "tiq_bank.gds"
    shutil.copy(BANK, path)
    return path


def test_bank_ring_passes_the_check(klayout_python, bank_copy):
    result = run([klayout_python, CHECK, bank_copy])
    assert result.returncode == 0


def test_bank_ring_removed_is_missing(klayout_python, bank_copy):
    assert run([klayout_python, REMOVED, bank_copy]).returncode == 0
    result = run([klayout_python, CHECK, bank_copy])
    assert result.returncode == 1
    assert "guard ring missing" in result.stdout + result.stderr
    assert "beyond its bottom side" in result.stdout + result.stderr


def test_bank_ring_spacing_cut_moves_the_ring_cell(klayout_python, bank_copy):
    result = run([klayout_python, SPACING, bank_copy])
    assert result.returncode == 0
    assert "0.100 um from tiq_column's Activ" in result.stdout
