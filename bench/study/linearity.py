# Endpoint-fit linearity

from dataclasses import dataclass

import numpy as np

LIMIT_LSB = 0.5


class LinearityError(ValueError):
    pass


@dataclass
class Extreme:
    value: float
    index: int


@dataclass
class Linearity:
    lsb: float
    dnl: np.ndarray
    inl: np.ndarray

    def dnl_min(self):
        return _least(self.dnl)

    def dnl_max(self):
        return _greatest(self.dnl)

    def inl_min(self):
        return _least(self.inl)

    def inl_max(self):
        return _greatest(self.inl)

    def inl_worst(self):
        return _greatest_magnitude(self.inl)

    def dnl_worst(self):
        return _greatest_magnitude(self.dnl)

    def passes(self, limit=LIMIT_LSB):
        return bool(np.all(np.abs(self.dnl) <= limit) and np.all(np.abs(self.inl) <= limit))


# Pick extremes with 1-based slice indices, first occurrence on a tie
def _least(values):
    position = int(np.argmin(values))
    return Extreme(float(values[position]), position + 1)


def _greatest(values):
    position = int(np.argmax(values))
    return Extreme(float(values[position]), position + 1)


def _greatest_magnitude(values):
    position = int(np.argmax(np.abs(values)))
    return Extreme(float(values[position]), position + 1)


def linearity(thresholds, count=None):
    """DNL and INL of thresholds VT_1..VT_n, taken in index order."""
    if thresholds is None:
        raise LinearityError("no thresholds")
    try:
        values = np.asarray(thresholds, dtype=float)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"thresholds are not numbers: {error}") from None
    if values.ndim != 1:
        raise LinearityError(f"thresholds must be one vector, got shape {values.shape}")
    if values.size < 3:
        raise LinearityError(f"need at least 3 thresholds, got {values.size}")
    if count is not None and values.size != count:
        raise LinearityError(f"expected {count} thresholds, got {values.size}")
    if not np.all(np.isfinite(values)):
        missing = [i + 1 for i in np.flatnonzero(~np.isfinite(values))]
        raise LinearityError(f"thresholds missing at k = {missing}")

    # Fit the line through the end thresholds
    lsb = (values[-1] - values[0]) / (values.size - 1)
    if not lsb > 0:
        raise LinearityError(f"last threshold does not lie above the first (LSB {lsb:.6g} V)")

    dnl = np.diff(values) / lsb - 1.0
    inl = (values - values[0]) / lsb - np.arange(values.size)
    return Linearity(lsb=float(lsb), dnl=dnl, inl=inl)
