# Linearity tests

import numpy as np
import pytest

from linearity import LinearityError, linearity


def ideal(count=63, first=1.1, lsb=0.011):
    return first + lsb * np.arange(count)


def test_hand_worked_vector():
    result = linearity([1.000, 1.012, 1.019, 1.030, 1.040])
    assert result.lsb == pytest.approx(0.010)
    assert result.dnl == pytest.approx([0.2, -0.3, 0.1, 0.0])
    assert result.inl == pytest.approx([0.0, 0.2, -0.1, 0.0, 0.0])
    assert (result.dnl_min().value, result.dnl_min().index) == (pytest.approx(-0.3), 2)
    assert (result.dnl_max().value, result.dnl_max().index) == (pytest.approx(0.2), 1)
    assert (result.inl_min().value, result.inl_min().index) == (pytest.approx(-0.1), 3)
    assert (result.inl_max().value, result.inl_max().index) == (pytest.approx(0.2), 2)


def test_ideal_bank_is_flat():
    result = linearity(ideal(), count=63)
    assert np.max(np.abs(result.dnl)) < 1e-9
    assert np.max(np.abs(result.inl)) < 1e-9
    assert result.passes()


def test_swapped_pair_reads_below_minus_one():
    thresholds = ideal()
    thresholds[[9, 10]] = thresholds[[10, 9]]
    result = linearity(thresholds, count=63)
    assert result.dnl[9] == pytest.approx(-2.0)
    assert result.dnl_min().index == 10
    assert result.dnl_min().value < -1
    assert not result.passes()


def test_inl_at_limit_passes_and_just_past_fails():
    at_limit = ideal(lsb=1.0)
    at_limit[31] += 0.5
    assert linearity(at_limit).passes()

    past = ideal(lsb=1.0)
    past[31] -= 0.501
    result = linearity(past)
    assert result.inl_min().value == pytest.approx(-0.501)
    assert result.inl_min().index == 32
    assert not result.passes()


def test_dnl_at_limit_passes_and_just_past_fails():
    assert linearity([0.0, 1.25, 1.75, 3.0, 4.0]).passes()

    result = linearity([0.0, 1.25, 1.7495, 3.0, 4.0])
    assert result.dnl_min().value == pytest.approx(-0.5005)
    assert np.max(np.abs(result.inl)) < 0.5
    assert not result.passes()


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_extremes_in_both_orders(order):
    inl = [0.0, 0.3, -0.2, 0.1, 0.0] if order == "low_first" else [0.0, 0.1, -0.2, 0.3, 0.0]
    thresholds = np.arange(5, dtype=float) + np.array(inl)
    result = linearity(thresholds)
    assert result.inl_max().index == (2 if order == "low_first" else 4)
    assert result.inl_min().index == 3
    assert result.inl_max().value == pytest.approx(0.3)


@pytest.mark.parametrize("inl, index", [([0.0, -0.4, 0.3, 0.0], 2), ([0.0, 0.3, -0.4, 0.0], 3)])
def test_worst_magnitude_in_both_orders(inl, index):
    result = linearity(np.arange(4, dtype=float) + np.array(inl))
    assert result.inl_worst().index == index
    assert result.inl_worst().value == pytest.approx(-0.4)


@pytest.mark.parametrize("steps, index", [([1.0, 0.6, 1.3, 1.1], 2), ([1.0, 1.3, 0.6, 1.1], 3)])
def test_worst_dnl_in_both_orders(steps, index):
    result = linearity(np.concatenate([[0.0], np.cumsum(steps)]))
    assert result.dnl_worst().index == index
    assert result.dnl_worst().value == pytest.approx(0.6 / 1.0 - 1.0)


@pytest.mark.parametrize(
    "thresholds",
    [
        None,
        [],
        [1.1, 1.2],
        ["1.1", "x", "1.3"],
        [1.1, float("nan"), 1.3],
        [[1.1, 1.2, 1.3]],
        [1.3, 1.2, 1.1],
        [1.1, 1.2, 1.1],
    ],
    ids=["none", "empty", "short", "text", "nan", "matrix", "descending", "flat_ends"],
)
def test_garbled_input_fails(thresholds):
    with pytest.raises(LinearityError):
        linearity(thresholds)


def test_missing_slice_fails():
    with pytest.raises(LinearityError):
        linearity(ideal()[:-1], count=63)
