import numpy as np

from .errors import MeasurementError


def spread_pct(values):
    """Largest deviation of one magnitude from the mean of all, in percent of the mean."""
    magnitudes = np.abs(np.asarray(list(values), dtype=complex))
    if len(magnitudes) < 2:
        raise MeasurementError("a spread needs at least two values")
    if not np.all(np.isfinite(magnitudes)):
        raise MeasurementError("a value is not finite")
    mean = magnitudes.mean()
    if not mean > 0:
        raise MeasurementError("every value is zero")
    return float(np.max(np.abs(magnitudes - mean)) / mean * 100)
