from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

Z0 = 50.0
SLOPE_TOLERANCE_DB = 1.0
MINIMUM_DECADES = 0.5


@dataclass(frozen=True)
class Extrapolation:
    fmax: float
    band: tuple
    points: int


def y_parameters(i1_port1_driven, i2_port1_driven, i1_port2_driven, i2_port2_driven,
                 v1=1.0, v2=1.0):
    """Y matrices, shape (n, 2, 2), from the port currents of two AC runs.

    In the first run port 1 is driven with v1 and port 2 is held at AC
    ground, and in the second the roles swap. Every current flows into the
    two-port at its port. The ngspice current i(vname) of a source from a
    port (+) to ground flows out of the two-port, so pass -i(vname).
    """
    currents = [np.atleast_1d(np.asarray(item, dtype=complex)) for item in
                (i1_port1_driven, i2_port1_driven, i1_port2_driven, i2_port2_driven)]
    length = len(currents[0])
    if any(item.ndim != 1 or len(item) != length for item in currents):
        raise MeasurementError("port currents differ in length")
    for item in currents + [np.atleast_1d(v1), np.atleast_1d(v2)]:
        if not np.all(np.isfinite(item)):
            raise MeasurementError("port currents or drives hold NaN or infinity")
    if np.any(np.atleast_1d(v1) == 0) or np.any(np.atleast_1d(v2) == 0):
        raise MeasurementError("a drive voltage is zero")

    y = np.empty((length, 2, 2), dtype=complex)
    y[:, 0, 0] = currents[0] / v1
    y[:, 1, 0] = currents[1] / v1
    y[:, 0, 1] = currents[2] / v2
    y[:, 1, 1] = currents[3] / v2
    return y


def s_from_y(y, z0=Z0):
    y = _as_matrices(y, "Y")
    identity = np.eye(2)
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def y_from_s(s, z0=Z0):
    s = _as_matrices(s, "S")
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / z0


def mason_u(y):
    """Mason's unilateral gain; NaN where the denominator is not positive."""
    y = _as_matrices(y, "Y")
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    numerator = np.abs(y21 - y12) ** 2
    denominator = 4.0 * (y11.real * y22.real - y12.real * y21.real)
    u = np.full(len(y), np.nan)
    positive = denominator > 0
    u[positive] = numerator[positive] / denominator[positive]
    return u


def fmax_extrapolated(f, u, slope_tolerance_db=SLOPE_TOLERANCE_DB,
                      minimum_decades=MINIMUM_DECADES):
    """Frequency where U, extrapolated at -20 dB/decade, reaches 0 dB.

    The band is the widest run of adjacent points whose local slope is
    within slope_tolerance_db of -20 dB/decade and which spans at least
    minimum_decades. U = A / f^2 is fitted there in log space with the
    slope held, and fmax = sqrt(A).
    """
    f = np.asarray(f, dtype=float)
    u = np.asarray(u, dtype=float)
    if f.ndim != 1 or f.shape != u.shape:
        raise MeasurementError(f"frequency and U differ in shape: {f.shape} and {u.shape}")
    if len(f) < 2 or np.any(~np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies must be positive, finite and rising")

    usable = np.isfinite(u) & (u > 0)
    decades = np.log10(f)
    level = np.full(len(u), np.nan)
    level[usable] = 10.0 * np.log10(u[usable])
    slope = np.diff(level) / np.diff(decades)
    good = np.isfinite(slope) & (np.abs(slope + 20.0) <= slope_tolerance_db)

    best = None
    index = 0
    while index < len(good):
        if not good[index]:
            index += 1
            continue
        end = index
        while end < len(good) and good[end]:
            end += 1
        span = decades[end] - decades[index]
        if span >= minimum_decades and (best is None or span > best[2]):
            best = (index, end, span)
        index = end
    if best is None:
        raise MeasurementError(
            f"U has no band of {minimum_decades} decade at -20 +- {slope_tolerance_db} "
            f"dB/decade between {f[0]:.4g} and {f[-1]:.4g} Hz")

    first, last, _ = best
    band = slice(first, last + 1)
    log_a = np.mean(np.log10(u[band]) + 2.0 * decades[band])
    return Extrapolation(fmax=float(10.0 ** (0.5 * log_a)),
                         band=(float(f[first]), float(f[last])),
                         points=last - first + 1)


def mu(s):
    """Edwards-Sinsky stability factor of the load side."""
    s = _as_matrices(s, "S")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(f, s):
    """Least mu over the sweep and the frequency where it occurs."""
    f = np.asarray(f, dtype=float)
    values = mu(s)
    if f.ndim != 1 or len(f) != len(values):
        raise MeasurementError(f"{len(f)} frequencies for {len(values)} S matrices")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("mu is NaN or infinite at some frequency")
    index = int(np.argmin(values))
    return float(values[index]), float(f[index])


def _as_matrices(matrices, label):
    matrices = np.asarray(matrices, dtype=complex)
    if matrices.ndim == 2:
        matrices = matrices[np.newaxis]
    if matrices.ndim != 3 or matrices.shape[1:] != (2, 2):
        raise MeasurementError(f"{label} must be 2 x 2 matrices, got shape {matrices.shape}")
    if not np.all(np.isfinite(matrices)):
        raise MeasurementError(f"{label} holds NaN or infinity")
    return matrices

