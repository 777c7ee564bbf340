# Range study tests

import tomllib
from pathlib import Path

import numpy as np
import pytest

import generator
import range_study
from bank import Corner
from post.linearity import linearity
from range_study import Candidate, NoCandidate, Reading, Worst

ROOT = Path(__file__).resolve().parents[3]


def worst(v_lo, v_hi, l_um, inl, dnl=0.05, current=5.0):
    return Worst(Candidate(v_lo, v_hi, l_um), inl, "ff_m40", 26, dnl, "ss_m40", 19, current, current, "ff_m40")


# Candidates


def test_sixteen_candidates_with_their_own_names():
    names = [candidate.name for candidate in range_study.all_candidates()]
    print(names)
    assert len(set(names)) == 16
    assert "r100_190_l0p5" in names and "r120_170_l2p0" in names


@pytest.mark.parametrize("length, width, fingers", [(0.5, 9.0, 6), (1.0, 4.5, 3), (1.5, 3.0, 2), (2.0, 2.25, 2)])
def test_smaller_device_holds_the_area(length, width, fingers):
    assert range_study.small_device(length) == (pytest.approx(width), fingers)
    assert width / fingers <= 1.5


def test_smaller_device_off_the_finger_grid_fails():
    # 4.5 um2 / 0.7 um snaps to 6.43 um, which 5 fingers cannot split on the 5 nm grid
    with pytest.raises(ValueError, match="grid"):
        range_study.small_device(0.7)


def test_candidate_design_point_changes_only_range_and_comparator(tmp_path):
    base = generator.read_design(ROOT / "data" / "design_point.toml")
    candidate = Candidate(1.15, 1.75, 1.5)
    path = tmp_path / candidate.name / "design.toml"
    range_study.write_candidate(path, base, candidate)
    written = tomllib.loads(path.read_text())
    print(path.read_text())
    assert (written["v_lo"], written["v_hi"]) == (1.15, 1.75)
    assert written["comparator"]["l_um"] == 1.5 and written["comparator"]["small_w_um"] == 3.0
    assert written["comparator"]["small_fingers"] == 2
    assert written["comparator"]["finger_max_um"] == base["comparator"]["finger_max_um"]
    assert written["vdd"] == base["vdd"]
    for table in ("booster", "selector"):
        assert written[table] == base[table]
    assert generator.read_design(path) == written


# Rule


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_kept_length_wins_in_both_orders(order):
    worsts = [worst(1.10, 1.80, 1.5, -0.30), worst(1.10, 1.80, 1.0, -0.39), worst(1.10, 1.80, 0.5, -0.55)][::order]
    assert range_study.pick(worsts).candidate == Candidate(1.10, 1.80, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ties_in_length_go_to_the_widest_range(order):
    worsts = [worst(1.15, 1.75, 1.0, -0.20), worst(1.10, 1.80, 1.0, -0.35), worst(1.00, 1.90, 1.0, -0.45)][::order]
    assert range_study.pick(worsts).candidate == Candidate(1.10, 1.80, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_candidate_just_past_the_rule_is_dropped(order):
    worsts = [worst(1.10, 1.80, 1.0, -0.4001), worst(1.10, 1.80, 1.5, 0.40)][::order]
    assert range_study.pick(worsts).candidate.l_um == 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_dnl_just_past_the_rule_drops_a_candidate(order):
    worsts = [worst(1.00, 1.90, 1.0, 0.10, dnl=-0.4001), worst(1.10, 1.80, 1.0, 0.10, dnl=0.3999)][::order]
    assert range_study.pick(worsts).candidate.v_lo == 1.10


@pytest.mark.parametrize("order", [1, -1])
def test_current_just_past_the_limit_drops_a_candidate(order):
    worsts = [worst(1.15, 1.75, 0.5, -0.30, current=12.001), worst(1.00, 1.90, 1.5, -0.39, current=12.0)][::order]
    assert range_study.pick(worsts).candidate == Candidate(1.00, 1.90, 1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_unmeasured_current_drops_a_candidate(order):
    worsts = [worst(1.15, 1.75, 0.5, -0.30, current=float("nan")), worst(1.10, 1.80, 2.0, -0.20)][::order]
    assert range_study.pick(worsts).candidate.l_um == 2.0


@pytest.mark.parametrize("inl, dnl, current, expected", [
    (0.40, -0.40, 12.0, []),
    (-0.4001, 0.1, 5.0, ["worst INL"]),
    (0.1, 0.4001, 5.0, ["worst DNL"]),
    (0.1, 0.1, 12.001, ["6-bit current"]),
    (0.1, 0.1, float("nan"), ["6-bit current"]),
    (float("nan"), 0.5, 13.0, ["worst INL", "worst DNL", "6-bit current"]),
])
def test_check_names_each_shortfall(inl, dnl, current, expected):
    found = range_study.shortfalls(worst(1.00, 1.90, 1.5, inl, dnl=dnl, current=current))
    print(found)
    assert [line.split(" ")[0] + " " + line.split(" ")[1] for line in found] == expected


def test_check_of_the_committed_point_reports_the_current_without_judging_it():
    assert range_study.shortfalls(worst(1.00, 1.90, 1.5, -0.39, current=13.0), current_limit=None) == []
    assert range_study.shortfalls(worst(1.00, 1.90, 1.5, -0.4001, current=13.0), current_limit=None) != []


@pytest.mark.parametrize("order", [1, -1])
def test_highest_current_over_the_corners(order):
    supplies = [(3.6, 4.0), (3.5, 4.1), (2.8, 3.2), (5.0, 6.2), (3.8, 4.5)]
    if order < 0:
        supplies = [supplies[0], *supplies[1:][::-1]]
    result = range_study.with_current(worst(1.00, 1.90, 1.5, -0.3), supplies)
    expected_corner = range_study.CORNERS[3 if order > 0 else 2].name
    assert (result.current_ma, result.current_corner, result.current_tt_ma) == (5.0, expected_corner, 3.6)


def test_no_kept_candidate_fails():
    with pytest.raises(NoCandidate):
        range_study.pick([worst(1.10, 1.80, 1.0, 0.41), worst(1.10, 1.80, 2.0, 0.2, dnl=-0.5)])
    with pytest.raises(NoCandidate):
        range_study.pick([])


# Worst over corners


def reading(corner, bend):
    thresholds = np.arange(63, dtype=float) + bend * np.sin(np.pi * np.arange(63) / 62)
    return Reading(corner, linearity(thresholds, 63))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_over_corners(order):
    readings = [reading(Corner("ss", 85), 0.30), reading(Corner("ff", -40), -0.35), reading(Corner("tt", 27), 0.01)]
    found = range_study.worst_of(Candidate(1.1, 1.8, 1.0), readings[::order])
    assert found.inl_corner == "ff_m40" and found.inl == pytest.approx(-0.35) and found.inl_k == 32
    assert found.dnl_corner == "ff_m40"


# Crossings


def test_crossings_cover_every_process_temperature_and_supply():
    names = [corner.name for corner in range_study.CROSSINGS]
    assert len(names) == len(set(names)) == 26
    assert "fs_m40_3v6" in names and "sf_85_3v0" in names and "sf_27" in names and "fs_27" in names


@pytest.mark.parametrize("bend, expected", [(0.5, []), (0.501, ["INL max"]), (-0.501, ["INL min"]), (-0.5, [])])
def test_misses_past_the_binding_limit(bend, expected):
    result = reading(Corner("sf", 85, 3.0), bend).result
    found = range_study.misses(Corner("sf", 85, 3.0), result)
    print(found)
    figures = ("DNL min", "DNL max", "INL min", "INL max")
    assert [figure for figure in figures if any(figure in line for line in found)] == expected
    assert len(found) == len(expected)


# Failed candidates


def test_failed_candidate_ranked_below_the_pick_leaves_it_decided():
    chosen, blocking = range_study.decide([worst(1.10, 1.80, 1.0, -0.30)], [Candidate(1.15, 1.75, 1.0)])
    assert chosen.candidate == Candidate(1.10, 1.80, 1.0) and blocking == []


@pytest.mark.parametrize("failed", [Candidate(1.00, 1.90, 1.0), Candidate(1.20, 1.70, 0.5)], ids=["wider", "shorter"])
def test_failed_candidate_that_could_win_leaves_the_pick_undecided(failed):
    chosen, blocking = range_study.decide([worst(1.10, 1.80, 1.0, -0.30)], [failed])
    assert chosen.candidate == Candidate(1.10, 1.80, 1.0) and blocking == [failed]


def test_failure_with_no_kept_candidate_is_undecided():
    chosen, blocking = range_study.decide([worst(1.10, 1.80, 1.0, -0.45)], [Candidate(1.20, 1.70, 2.0)])
    assert chosen is None and blocking == [Candidate(1.20, 1.70, 2.0)]


# Figure


def test_plot_skips_a_failed_candidate(tmp_path):
    import plot_range

    worst_path = tmp_path / "worst.csv"
    worst_path.write_text("\n".join([
        range_study.WORST_HEADER,
        "r110_180_l0p5,1.10,1.80,0.5,9,6,-0.4430,ss_m40,22,0.0997,ff_m40,27,40.3,56.0,ff_m40,no",
        "r110_180_l1p0,1.10,1.80,1,4.5,3,,,,,,,,,,failed",
        "r110_180_l1p5,1.10,1.80,1.5,3,2,-0.2901,ff_m40,31,0.1518,ff_m40,14,3.8,5.2,ff_m40,yes",
    ]) + "\n")
    plot_range.plot(worst_path, tmp_path / "range_inl.png")
    assert (tmp_path / "range_inl.png").stat().st_size > 1000

    worst_path.write_text(range_study.WORST_HEADER + "\n")
    with pytest.raises(ValueError):
        plot_range.plot(worst_path, tmp_path / "empty.png")
