# Square-law threshold model

import numpy as np


def fit_device(gate, current, low=1.1, high=1.8):
    """Threshold and beta from a straight line through sqrt(Id) over low..high."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (gate >= low) & (gate <= high)
    if window.sum() < 3:
        raise ValueError(f"fewer than 3 points between {low} and {high} V")
    if np.any(current[window] <= 0):
        raise ValueError("drain current must be positive in the fit window")
    slope, intercept = np.polyfit(gate[window], np.sqrt(current[window]), 1)
    return -intercept / slope, slope**2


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
