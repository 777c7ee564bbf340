# Square-law model tests

import numpy as np
import pytest

import squarelaw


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
