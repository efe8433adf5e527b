import math

import numpy as np

from .errors import MeasurementError

PERIOD_TOLERANCE = 1e-3
MINIMUM_POINTS_PER_PERIOD = 16


def phasor(t, v, f0, t0, t1, period_tolerance=PERIOD_TOLERANCE,
           minimum_points=MINIMUM_POINTS_PER_PERIOD):
    """Complex amplitude X of the f0 component over [t0, t1], so v ~ Re(X exp(j w t)).

    The phase is referred to t = 0, not to t0, so phasors taken over
    different windows of one waveform agree. The signal is integrated
    exactly as the piecewise-linear curve through the samples, so the time
    step may vary.
    """
    t, v = _window_arrays(t, v, t0, t1, complex_ok=False)
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasurementError(f"frequency must be positive, got {f0}")
    periods = (t1 - t0) * f0
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > period_tolerance:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s holds {periods:.6f} periods of {f0:.6g} Hz, "
            f"not a whole number within {period_tolerance}")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < minimum_points * whole:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s has {inside} samples for {whole} periods, "
            f"fewer than {minimum_points} a period")

    times, values = _clip(t, v, t0, t1)
    omega = 2 * math.pi * f0
    tau = times - t0
    start, stop = tau[:-1], tau[1:]
    width = stop - start
    keep = width > 0
    start, stop, width = start[keep], stop[keep], width[keep]
    first, last = values[:-1][keep], values[1:][keep]

    # exact integral of each linear piece times exp(-j w tau), written with the
    # piece's mean and rise so that short pieces keep their precision
    half = 0.5 * omega * width
    centre = np.exp(-1j * omega * 0.5 * (start + stop))
    sinc = np.sinc(half / math.pi)
    sinc_slope = np.where(half > 1e-4,
                          (np.cos(half) - sinc) / np.where(half > 1e-4, half, 1.0),
                          -half / 3.0)
    mean = 0.5 * (first + last)
    rise = last - first
    integral = centre * width * (mean * sinc + 0.5j * rise * sinc_slope)

    total = integral.sum()
    return 2.0 / (t1 - t0) * total * np.exp(-1j * omega * t0)


def average(t, v, t0, t1):
    """Time average of the piecewise-linear signal over [t0, t1]."""
    t, v = _window_arrays(t, v, t0, t1, complex_ok=True)
    times, values = _clip(t, v, t0, t1)
    if len(times) < 2:
        raise MeasurementError("window holds no samples")
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0)


def peak(t, v, t0, t1):
    """Largest magnitude of the samples in [t0, t1], edges interpolated."""
    t, v = _window_arrays(t, v, t0, t1, complex_ok=False)
    _, values = _clip(t, v, t0, t1)
    return float(np.max(np.abs(values)))


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(~(watts > 0)):
        raise MeasurementError(f"power must be positive to give dBm, got {watts}")
    result = 10.0 * np.log10(watts / 1e-3)
    return float(result) if result.ndim == 0 else result


def watts(dbm_value):
    dbm_value = np.asarray(dbm_value, dtype=float)
    if np.any(~np.isfinite(dbm_value)):
        raise MeasurementError(f"power in dBm must be finite, got {dbm_value}")
    result = 1e-3 * 10.0 ** (dbm_value / 10.0)
    return float(result) if result.ndim == 0 else result


def power_dbm(vpeak, r):
    """Power of a sine of peak amplitude |vpeak| across a resistance r."""
    _check_resistance(r)
    return dbm(np.abs(vpeak) ** 2 / (2.0 * r))


def vpeak_from_dbm(dbm_value, r):
    """Peak amplitude of a sine that puts dbm_value into r."""
    _check_resistance(r)
    return np.sqrt(2.0 * r * watts(dbm_value))


def available_dbm(emf_peak, r):
    """Available power of a source of peak EMF emf_peak and resistance r."""
    _check_resistance(r)
    return dbm(np.abs(emf_peak) ** 2 / (8.0 * r))


def emf_from_available_dbm(dbm_value, r):
    """Peak EMF of a source of resistance r that makes dbm_value available."""
    _check_resistance(r)
    return np.sqrt(8.0 * r * watts(dbm_value))


def _check_resistance(r):
    if not (np.isfinite(r) and r > 0):
        raise MeasurementError(f"resistance must be positive, got {r}")


def _window_arrays(t, v, t0, t1, complex_ok):
    t = np.asarray(t)
    v = np.asarray(v)
    if np.iscomplexobj(t):
        raise MeasurementError("time vector is complex; pass a transient plot")
    if np.iscomplexobj(v) and not complex_ok:
        raise MeasurementError("signal is complex; pass a transient vector")
    t = t.astype(float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not rising")
    if not t0 < t1:
        raise MeasurementError(f"window start {t0} is not before its end {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"window [{t0:.6g}, {t1:.6g}] s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    return t, v


def _clip(t, v, t0, t1):
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    if np.iscomplexobj(v):
        edges = (np.interp([t0, t1], t, v.real) + 1j * np.interp([t0, t1], t, v.imag))
    else:
        edges = np.interp([t0, t1], t, v)
    values = np.concatenate(([edges[0]], v[inside], [edges[1]]))
    return times, values
