# Chain measurement tests

import numpy as np
import pytest

import chain
import squarelaw
from chain import MeasureError, SimulationError


def test_crossing_rising_and_falling():
    value, bracket = chain.crossing([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 2.0, 2.0], 1.0)
    assert value == pytest.approx(1.5)
    assert bracket == (1.0, 2.0)
    value, _ = chain.crossing([0.0, 1.0, 2.0], [3.0, 1.0, 0.0], 1.5, rising=False)
    assert value == pytest.approx(0.75)


@pytest.mark.parametrize(
    "response, rising",
    [
        ([0.0, 0.0, 0.0, 0.0], True),
        ([2.0, 2.0, 2.0, 2.0], True),
        ([0.0, 2.0, 0.0, 2.0], True),
        ([0.0, 0.0, 2.0, 2.0], False),
        ([0.0, float("nan"), 2.0, 2.0], True),
        ([0.0, 2.0], True),
    ],
    ids=["stays_low", "stays_high", "three_crossings", "wrong_direction", "nan", "short"],
)
def test_crossing_rejects_bad_response(response, rising):
    with pytest.raises(MeasureError):
        chain.crossing([0.0, 1.0, 2.0, 3.0], response, 1.0, rising=rising)


def test_targets_follow_the_range():
    goal = chain.targets()
    assert goal.size == 63
    assert goal[0] == pytest.approx(1.10 + 0.70 / 64)
    assert goal[31] == pytest.approx(1.45)


def test_widths_hold_the_smaller_device_at_the_floor():
    assert chain.widths_from_ratio(np.log(2.0)) == chain.Size(wn=pytest.approx(4.5), wp=pytest.approx(9.0))
    assert chain.widths_from_ratio(-np.log(2.0)) == chain.Size(wn=pytest.approx(9.0), wp=pytest.approx(4.5))
    assert chain.snap(8.2812) == pytest.approx(8.28)
    assert chain.snap(8.2838) == pytest.approx(8.285)


def test_read_data_rejects_garbled_files(tmp_path):
    with pytest.raises(SimulationError):
        chain.read_data(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" v-sweep v(t1)\n0.0 0.0\n0.1 oops\n0.2 3.3\n")
    with pytest.raises(MeasureError):
        chain.read_data(garbled, 1)
    narrow = tmp_path / "narrow.txt"
    narrow.write_text(" v-sweep v(t1)\n0.0 0.0\n0.1 1.0\n0.2 3.3\n")
    with pytest.raises(MeasureError):
        chain.read_data(narrow, 2)


def test_read_sizes_rejects_incomplete_tables(tmp_path):
    header = "k,target_v,l_um,wn_um,wp_um,vt_tt_v,residual_mv\n"
    rows = "".join(f"{k},1.45,1,4.500,8.280,1.45,0.0\n" for k in range(1, 64))
    whole = tmp_path / "whole.csv"
    whole.write_text(header + rows + "booster,,0.45/0.4,1.000,1.480,1.4496,\n")
    assert chain.read_sizes(whole).booster_wp == pytest.approx(1.48)
    no_booster = tmp_path / "no_booster.csv"
    no_booster.write_text(header + rows)
    with pytest.raises(MeasureError):
        chain.read_sizes(no_booster)
    short = tmp_path / "short.csv"
    short.write_text(header + rows.split("\n", 1)[1] + "booster,,0.45/0.4,1.000,1.480,1.4496,\n")
    with pytest.raises(MeasureError):
        chain.read_sizes(short)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(header + rows.replace("8.280", "wide", 1) + "booster,,0.45/0.4,1.000,1.480,1.4496,\n")
    with pytest.raises(MeasureError):
        chain.read_sizes(garbled)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError):
        chain.run_deck("* empty\n.end\n", tmp_path, "empty", 1, ngspice="nokit-ngspice")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError):
        chain.run_deck("* empty\n.end\n", tmp_path, "empty", 1)


def test_broken_deck_fails(tmp_path):
    deck = chain.chain_deck(chain.Corner("tt", "mos_nokit", 27), [chain.Size(4.5, 8.28)], 1.48, [0.0],
                            (1.4, 1.5, 0.01), "broken.txt")
    with pytest.raises((SimulationError, MeasureError)):
        chain.run_deck(deck, tmp_path, "broken", 1)


def test_middle_chain_hits_its_target(tmp_path):
    # Widths of slice 32 from the tt sizing, read at 1.45 V within half a millivolt
    corner = chain.Corner("tt", "mos_tt", 27)
    thresholds = chain.chain_thresholds(corner, [chain.Size(4.5, 8.28)], 1.48, tmp_path)
    assert thresholds[0] == pytest.approx(1.45, abs=0.5e-3)


def test_square_law_by_hand():
    assert squarelaw.ratio_for(1.65, 3.3, 0.7, 0.7) == pytest.approx(1.0)
    assert squarelaw.switching_points(1.0, 3.3, 0.7, 0.7) == pytest.approx(1.65)

    # r = 1.15 / 0.75 at 1.45 V, times sqrt(1.1 / 0.9), gives VM = 1.40497 V
    moved = squarelaw.moved_thresholds([1.45], (3.3, 0.7, 0.7), (3.3, 0.7, 0.7), 1.1 / 0.9)
    assert moved[0] == pytest.approx(1.40497, abs=1e-5)


def test_square_law_fit_recovers_device():
    gate = np.linspace(0, 3.3, 331)
    current = 0.5 * np.clip(gate - 0.6, 0, None) ** 2
    vt, beta = squarelaw.fit_device(gate, current)
    assert vt == pytest.approx(0.6)
    assert beta == pytest.approx(1.0)
    with pytest.raises(ValueError):
        squarelaw.fit_device(gate, -current)
