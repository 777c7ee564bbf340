"""Tests of the speed study's table and rule"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import summary  # noqa: E402
from summary import Row, SummaryError  # noqa: E402

HEADER = "candidate,bench,corner,figure,value\n"


def full_row(name="r110_180_l1p5_a3_s6x3", step=8.0, i6=3.5, inl=-0.3, dnl=0.1):
    return Row(name, summary.area_of(name), {"ss_hot": step, "ss_cold": step - 1, "ff_cold": step - 2},
               step, step - 1, i6, inl, dnl)


def lines(name, step=8.0, i6=3.5, transfer=True):
    text = [f"{name},step,{corner},t_valid_ns,{step - shift}" for corner, shift in
            (("ss_hot", 0), ("ss_cold", 1), ("ff_cold", 2))]
    text += [f"{name},step,ss_hot,t_fs_up_ns,{step}", f"{name},step,ss_hot,t_fs_down_ns,{step - 1}",
             f"{name},supply,ff_cold,i6_ma,{i6}"]
    if transfer:
        for corner in summary.FIVE_CORNERS:
            text += [f"{name},transfer,{corner},inl6_min_lsb,-0.2", f"{name},transfer,{corner},inl6_max_lsb,0.1",
                     f"{name},transfer,{corner},dnl6_min_lsb,-0.05", f"{name},transfer,{corner},dnl6_max_lsb,0.08"]
    return "\n".join(text) + "\n"


def test_results_give_worst_figures(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text(HEADER + lines("r110_180_l1p5_a3_s6x3"))
    (row,) = summary.read_results(path)
    assert row.full and row.worst_step_ns == 8.0 and row.inl_lsb == -0.2 and row.dnl_lsb == 0.08
    assert row.area_um2 == 3.0


@pytest.mark.parametrize("first, second", [(7.5, 8.5), (8.5, 7.5)])
def test_fastest_kept_candidate_is_picked_in_either_order(first, second):
    rows = [full_row("r110_180_l1p5_a3_s6x3", first), full_row("r110_180_l1p5_a3_s8x4", second)]
    fastest = min(rows, key=lambda r: r.worst_step_ns)
    assert summary.pick(rows, 3.0) is fastest
    assert summary.pick(list(reversed(rows)), 3.0) is fastest


@pytest.mark.parametrize("change, reason", [
    ({"step": 10.01}, "step 10.01 ns"),
    ({"i6": 12.01}, "i6 12.01 mA"),
    ({"inl": -0.401}, "INL -0.401 LSB"),
    ({"inl": 0.401}, "INL +0.401 LSB"),
    ({"dnl": 0.401}, "DNL +0.401 LSB"),
    ({"dnl": -0.401}, "DNL -0.401 LSB"),
])
def test_candidate_just_past_a_limit_is_not_kept(change, reason):
    row = full_row(**change)
    assert reason in "; ".join(summary.shortfalls(row, 3.0))
    assert summary.pick([row], 3.0) is None


def test_candidate_at_every_limit_is_kept():
    assert summary.shortfalls(full_row(step=10.0, i6=12.0, inl=0.4, dnl=-0.4), 3.0) == []


def test_area_below_the_mismatch_floor_is_not_kept():
    assert summary.shortfalls(full_row("r110_180_l1p5_a2p25_s6x3"), 3.0) == ["area 2.25 um2 below 3"]


def test_candidate_without_transfer_is_never_picked(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text(HEADER + lines("r110_180_l1p5_a3_s6x3", transfer=False))
    rows = summary.read_results(path)
    assert not rows[0].full and summary.pick(rows, 3.0) is None
    assert "step and current only" in summary.table(rows, 3.0)


@pytest.mark.parametrize("text, message", [
    ("candidate,bench,figure,value\n", "unexpected header"),
    (HEADER + "r110_180_l1p5_a3_s6x3,step,ss_hot,t_valid_ns,fast\n", "is not a number"),
    (HEADER + "r110_180_l1p5_a3_s6x3,step,ss_hot,t_valid_ns,nan\n", "is not finite"),
    (HEADER + "r110_180_l1p5_a3_s6x3,step,ss_hot,t_valid_ns,8\n", "has no step t_fs_up_ns"),
    (HEADER + lines("r110_180_l1p5_s6x3"), "names no area"),
])
def test_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "results.csv"
    path.write_text(text)
    with pytest.raises(SummaryError, match=message):
        summary.read_results(path)


def test_transfer_at_only_some_corners_fails(tmp_path):
    path = tmp_path / "results.csv"
    text = lines("r110_180_l1p5_a3_s6x3")
    path.write_text(HEADER + "\n".join(line for line in text.splitlines() if ",ff_hot,inl6" not in line) + "\n")
    with pytest.raises(SummaryError, match="only some corners"):
        summary.read_results(path)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(SummaryError, match="no results file"):
        summary.read_results(tmp_path / "results.csv")
    assert math.isnan(Row("x_a3", 3.0, {}, 1, 1, 1).inl_lsb)


def test_widest_kept_range_wins_over_a_faster_narrower_one():
    wide, narrow = full_row("r100_190_l1p25_a2p5_s6x3", 8.9), full_row("r115_175_l1p25_a2p5_s6x3", 8.5)
    assert summary.pick([wide, narrow], 2.5) is wide
    assert summary.pick([narrow, wide], 2.5) is wide
    assert summary.span_of("r100_190_l1p25_a2p5_s6x3") == 900
    with pytest.raises(SummaryError, match="names no range"):
        summary.span_of("best_point")
