# Design point and ketiq call tests

import stat
import tomllib
from pathlib import Path

import pytest

import generator
from generator import GeneratorError

ROOT = Path(__file__).resolve().parents[2]


def committed():
    return generator.read_design(ROOT / "data" / "design_point.toml")


def test_committed_design_point_is_read():
    design = committed()
    print(f"range {design['v_lo']} V to {design['v_hi']} V, L_c {design['comparator']['l_um']} um")
    assert design["comparator"]["small_fingers"] >= 1 and design["booster"]["count"] % 2 == 1


def test_written_design_point_reads_back_with_its_types(tmp_path):
    design = committed()
    path = tmp_path / "design.toml"
    generator.write_design(path, design, "Design point under test")
    text = path.read_text()
    assert text.startswith("# Design point under test\n")
    assert "count = 3\n" in text and "small_fingers = " in text and f"s1_fingers = {design['selector']['s1_fingers']}\n" in text
    again = tomllib.loads(text)
    assert again == design
    assert isinstance(again["comparator"]["l_um"], float) and isinstance(again["booster"]["count"], int)


@pytest.mark.parametrize("change, message", [
    (lambda design: design["comparator"].pop("l_um"), "l_um"),
    (lambda design: design.pop("selector"), "selector"),
    (lambda design: design["booster"].update(count=3.0), "whole number"),
    (lambda design: design["comparator"].update(small_w_um="4.5"), "small_w_um"),
    (lambda design: design["comparator"].update(small_w_um=0.0), "positive"),
    (lambda design: design.update(v_lo=1.9), "v_lo < v_hi"),
    (lambda design: design["selector"].pop("s1_fingers"), "s1_fingers"),
    (lambda design: design["selector"].update(s1_fingers=2.0), "whole number"),
    (lambda design: design["selector"].update(s1_fingers=0), "positive"),
], ids=["no_length", "no_selector", "fractional_count", "text", "zero", "range_upside_down",
        "no_s1_fingers", "fractional_s1_fingers", "zero_s1_fingers"])
def test_bad_design_point_fails(tmp_path, change, message):
    design = committed()
    change(design)
    with pytest.raises(GeneratorError, match=message):
        generator.write_design(tmp_path / "design.toml", design, "bad")
    assert not (tmp_path / "design.toml").exists()


def test_missing_or_garbled_design_point_fails(tmp_path):
    with pytest.raises(GeneratorError, match="no design point"):
        generator.read_design(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("vdd = 3.3\nv_lo = \n")
    with pytest.raises(GeneratorError):
        generator.read_design(garbled)


def fake_ketiq(folder, script):
    path = folder / "fake_ketiq"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_ketiq_failure_is_raised_with_its_message(tmp_path):
    ketiq = fake_ketiq(tmp_path, "echo 'ketiq: the fit was made at L = 1 um' >&2\nexit 1\n")
    with pytest.raises(GeneratorError, match="exited with 1.*L = 1 um"):
        generator.size("d.toml", "f.toml", tmp_path / "sizing.csv", tmp_path / "runs", 2, ketiq=ketiq)


def test_ketiq_that_writes_nothing_fails(tmp_path):
    with pytest.raises(GeneratorError, match="wrote no"):
        generator.slices("d.toml", "s.csv", tmp_path / "slices.spice", ketiq=fake_ketiq(tmp_path, "true\n"))


def test_stale_output_is_removed_first(tmp_path):
    out = tmp_path / "slices.spice"
    out.write_text("* stale\n")
    with pytest.raises(GeneratorError, match="wrote no"):
        generator.slices("d.toml", "s.csv", out, ketiq=fake_ketiq(tmp_path, "true\n"))


def test_ketiq_arguments(tmp_path):
    ketiq = fake_ketiq(tmp_path, 'echo "$@" > "$(dirname "$0")/arguments"\ntouch "$7"\n')
    generator.size(tmp_path / "d.toml", tmp_path / "f.toml", tmp_path / "sizing.csv", tmp_path / "runs", 4, ketiq=ketiq)
    words = (tmp_path / "arguments").read_text().split()
    assert words[0] == "size" and words[words.index("--jobs") + 1] == "4"
    assert words[words.index("--out") + 1] == str(tmp_path / "sizing.csv")


def test_missing_ketiq_fails(tmp_path):
    with pytest.raises(GeneratorError, match="no ketiq binary"):
        generator.slices("d.toml", "s.csv", tmp_path / "slices.spice", ketiq=tmp_path / "nokit-ketiq")


def test_snapshot_copies_the_binary(tmp_path):
    ketiq = fake_ketiq(tmp_path, "true\n")
    copy = generator.snapshot(tmp_path / "run", ketiq=ketiq)
    assert copy.read_text() == ketiq.read_text() and copy.stat().st_mode & stat.S_IXUSR
    with pytest.raises(GeneratorError, match="no ketiq binary"):
        generator.snapshot(tmp_path / "run", ketiq=tmp_path / "nokit-ketiq")
