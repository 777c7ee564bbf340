# Square-law threshold model

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "fit"))
from fit_hv import FitError, fit_square_law  # noqa: E402


def fit_device(gate, current, low=1.1, high=1.8):
    """Threshold and beta (Id = beta/2 (Vgs - Vt)^2) from the project's square-law fit."""
    try:
        vt, beta, _ = fit_square_law(gate, current, low, high)
    except FitError as error:
        raise ValueError(str(error)) from error
    return vt, beta


def ratio_for(thresholds, vdd, vtn, vtp):
    """sqrt(bn/bp) that puts VM at each threshold."""
    thresholds = np.asarray(thresholds, dtype=float)
    return (vdd - vtp - thresholds) / (thresholds - vtn)


def switching_points(ratio, vdd, vtn, vtp):
    ratio = np.asarray(ratio, dtype=float)
    return (vdd - vtp + vtn * ratio) / (1 + ratio)


def moved_thresholds(thresholds, sizing, corner, beta_ratio_change):
    """Thresholds sized under sizing (vdd, vtn, vtp), then seen at corner with bn/bp scaled."""
    ratio = ratio_for(thresholds, *sizing) * np.sqrt(beta_ratio_change)
    return switching_points(ratio, *corner)
