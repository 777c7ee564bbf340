"""Tests of the guard-ring check"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SCRIPT = HERE / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "ring" / "make_cases.py"
BUILT = ROOT / "build" / "views" / "tiq_column_ring.gds"
BOX = re.compile(r"\((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\) um")


@pytest.fixture(scope="session")
def klayout_python():
    path = os.environ.get("PYTHON_EXE")
    if not path or not os.access(path, os.X_OK):
        pytest.fail("PYTHON_EXE must name a Python with the klayout module")
    return path


@pytest.fixture(scope="session")
def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing; make all builds it")
    return BUILT


def run(command):
    result = subprocess.run([str(word) for word in command], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def check(python, path):
    return run([python, SCRIPT, path])


def synthetic(python, tmp_path, case):
    path = tmp_path / f"{case}.gds"
    assert run([python, CASES, "synthetic", case, path]).returncode == 0
    return path


def damaged(python, tmp_path, case, source):
    path = tmp_path / f"{case}.gds"
    made = run([python, CASES, "damage", case, source, path])
    assert made.returncode == 0
    cuts = [tuple(float(value) for value in BOX.search(line).groups())
            for line in made.stdout.splitlines() if line.startswith("make_cases: cut")]
    return path, cuts


def gap_boxes(result, kind="guard ring open"):
    return [tuple(float(value) for value in BOX.search(line).groups())
            for line in result.stdout.splitlines() if line.startswith(f"{kind}: gap at")]


def within(inner, outer, slack=0.001):
    return (inner[0] >= outer[0] - slack and inner[1] >= outer[1] - slack
            and inner[2] <= outer[2] + slack and inner[3] <= outer[3] + slack)


# Built cell

def test_built_cell_passes(klayout_python, built):
    result = check(klayout_python, built)
    assert result.returncode == 0
    assert "guard_ring: tiq_column placed once" in result.stdout
    assert "guard_ring: Metal1 closed over the ring" in result.stdout
    assert "ring Metal1 carries vss" in result.stdout
    assert result.stdout.rstrip().endswith(": pass")


def test_ring_removed_fails(klayout_python, built, tmp_path):
    path, _ = damaged(klayout_python, tmp_path, "ring_removed", built)
    result = check(klayout_python, path)
    assert result.returncode == 1
    assert "guard ring missing: no p-tap Activ around tiq_column" in result.stdout


@pytest.mark.parametrize("case", ["gap_bottom", "gap_right", "gap_top", "gap_left", "gap_corner",
                                  "gaps_bottom_top", "left_side_removed"])
def test_ring_with_a_gap_fails_naming_it(klayout_python, built, tmp_path, case):
    path, cuts = damaged(klayout_python, tmp_path, case, built)
    result = check(klayout_python, path)
    assert result.returncode == 1
    gaps = gap_boxes(result)
    assert len(gaps) == len(cuts)
    for gap, cut in zip(gaps, cuts):
        assert within(gap, cut)


def test_metal_with_a_gap_fails_naming_it(klayout_python, built, tmp_path):
    path, cuts = damaged(klayout_python, tmp_path, "metal_gap_top", built)
    result = check(klayout_python, path)
    assert result.returncode == 1
    gaps = gap_boxes(result, "guard ring Metal1 open")
    assert len(gaps) == 1
    assert within(gaps[0], cuts[0])


@pytest.mark.parametrize("case, message", [
    pytest.param("no_contacts_left", "guard ring has no contacts on its left side", id="no_contacts_left"),
    pytest.param("no_psd", "guard ring missing: no p-tap Activ around tiq_column", id="no_psd"),
    pytest.param("ntap_ring", "guard ring missing: no p-tap Activ around tiq_column", id="ntap_ring"),
    pytest.param("no_label", "guard ring not tied to vss: no label of the top cell lies on its Metal1", id="no_label"),
    pytest.param("other_label", "guard ring not tied to vss: its Metal1 carries vdd", id="other_label"),
    pytest.param("vss_and_vdd", "guard ring Metal1 carries vss and vdd", id="vss_and_vdd"),
    pytest.param("bottom_only", "guard ring missing: p-tap Activ lies only beyond its bottom side", id="bottom_only"),
    pytest.param("corners_only", "guard ring missing: p-tap Activ lies only diagonally off its corners", id="corners_only"),
    pytest.param("left_top_removed", "guard ring open: gap at", id="left_top_removed"),
])
def test_damaged_ring_fails(klayout_python, built, tmp_path, case, message):
    path, _ = damaged(klayout_python, tmp_path, case, built)
    result = check(klayout_python, path)
    assert result.returncode == 1
    assert message in result.stdout


def test_ntap_ring_names_the_well(klayout_python, built, tmp_path):
    path, _ = damaged(klayout_python, tmp_path, "ntap_ring", built)
    result = check(klayout_python, path)
    assert re.search(r"lies outside the column, ([\d.]+) um2 of it in NWell and \1 um2 without pSD", result.stdout)


# Stand-in column

@pytest.mark.parametrize("case", ["stand_in", "ring_on_box", "one_contact_per_side",
                                  "two_rings_inner_tied", "two_rings_outer_tied"])
def test_stand_in_passes(klayout_python, tmp_path, case):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, case))
    assert result.returncode == 0
    assert result.stdout.rstrip().endswith(": pass")


def test_one_contact_per_side_is_counted(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "one_contact_per_side"))
    assert "contacts between the ring and its Metal1: bottom 1, right 1, top 1, left 1" in result.stdout


def test_gap_of_one_grid_step_fails(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "gap_5nm"))
    assert result.returncode == 1
    assert gap_boxes(result) == [(9.0, -1.6, 9.005, -1.0)]
    assert "(no Activ)" in result.stdout


def test_metal_gap_of_one_grid_step_fails(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "metal_gap_5nm"))
    assert result.returncode == 1
    assert gap_boxes(result, "guard ring Metal1 open") == [(9.0, -1.5, 9.005, -1.1)]


def test_ring_one_step_into_the_column_fails(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "ring_into_box"))
    assert result.returncode == 1
    assert "guard ring overlaps tiq_column's box" in result.stdout


def test_two_untied_rings_fail_each(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "two_rings_untied"))
    assert result.returncode == 1
    assert result.stdout.count("guard ring not tied to vss") == 2


def test_ntap_stand_in_fails(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "ntap_ring"))
    assert result.returncode == 1
    assert "guard ring missing" in result.stdout


@pytest.mark.parametrize("case, count", [("no_column", 0), ("two_columns", 2), ("column_array", 2)])
def test_column_count_other_than_one_fails(klayout_python, tmp_path, case, count):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, case))
    assert result.returncode == 1
    assert f"found {count} placements of tiq_column under tiq_column_ring, not one" in result.stdout


# Refused input

def test_missing_file_fails(klayout_python, tmp_path):
    result = check(klayout_python, tmp_path / "nothere.gds")
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "no such file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"this is not a layout\n"], ids=["empty_file", "text"])
def test_garbled_file_fails(klayout_python, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = check(klayout_python, path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "as GDS" in result.stderr


def test_truncated_gds_fails(klayout_python, built, tmp_path):
    path = tmp_path / "truncated.gds"
    data = built.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result = check(klayout_python, path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "as GDS" in result.stderr


def test_no_top_cell_fails(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "empty"))
    assert result.returncode == 1
    assert "holds no top cell" in result.stderr


def test_two_top_cells_fail(klayout_python, tmp_path):
    result = check(klayout_python, synthetic(klayout_python, tmp_path, "two_tops"))
    assert result.returncode == 1
    assert "holds 2 top cells (spare, tiq_column_ring), not one" in result.stderr


def test_python_without_klayout_fails(tmp_path):
    if subprocess.run([sys.executable, "-c", "import klayout"], capture_output=True).returncode == 0:
        pytest.fail(f"{sys.executable} has the klayout module, so this case cannot run")
    result = check(sys.executable, tmp_path / "case.gds")
    assert result.returncode == 1
    assert "klayout module is missing" in result.stderr
