"""Tests of the candidate design points"""

import pytest

import generator
import point

BASE = generator.read_design(generator.ROOT / "data" / "design_point.toml")


def test_variant_changes_only_the_named_keys():
    fingers = BASE["selector"]["s1_fingers"] + 1
    design = point.variant(BASE, v_lo=1.1, **{"selector.s1_fingers": fingers})
    assert design["v_lo"] == 1.1 and design["selector"]["s1_fingers"] == fingers
    assert design["v_hi"] == BASE["v_hi"] and BASE["selector"]["s1_fingers"] == fingers - 1


def test_variant_refuses_an_unknown_key_and_a_bad_point():
    with pytest.raises(point.PointError, match="no key comparator.width"):
        point.variant(BASE, **{"comparator.width": 2.0})
    with pytest.raises(generator.GeneratorError, match="v_lo < v_hi"):
        point.variant(BASE, v_lo=2.0)


@pytest.mark.parametrize("area, length, expected", [
    (4.5, 1.5, (3.0, 2)),
    (3.0, 1.5, (2.0, 2)),
    (2.25, 1.5, (1.5, 1)),
    (3.0, 1.25, (2.4, 2)),
])
def test_small_device_holds_the_area_in_the_fewest_fingers(area, length, expected):
    assert point.small_device(area, length) == expected


def test_small_device_widths_split_on_the_grid():
    width, fingers = point.small_device(3.0, 1.0)
    assert round(width * 1000) % (5 * fingers) == 0
    assert width / fingers <= 1.5


def test_figures_are_read_from_name_number_lines_only(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
                   "vt1                 =  1.016999e+00\nt_valid_ns = 9.5\nworst case fs_up at t63\n")
    figures = point.read_figures(log)
    assert figures == {"vt1": 1.016999, "t_valid_ns": 9.5}


def test_a_missing_log_and_a_garbled_figure_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("lsb_mv = none\n")
    with pytest.raises(point.PointError, match="lsb_mv reads 'none'"):
        point.read_figures(log)
    with pytest.raises(point.PointError, match="no log"):
        point.read_figures(tmp_path / "post.log")


def test_configuration_names_the_candidate_views(tmp_path):
    text = point.configuration(generator.ROOT / "build" / "speed" / "x" / "views", ("transfer", "step"))
    assert 'schematic = "build/speed/x/views/{cell}.spice"' in text
    assert 'post = "python3 bench/post/settle.py step"' in text
    assert "supply" not in text
