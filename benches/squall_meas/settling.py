import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import phasor

BAND_DB = 0.2
HOLD = 20e-9
HOLD_DRIFT_DB = 0.05
# At 20 ps steps ngspice leaves a few hundredths of a dB of cycle-to-cycle noise on a
# one-cycle envelope. A 12-cycle (5 ns) window brings it under 0.01 dB and moves the
# measured settling of a 10 ns exponential by about 0.1 ns.
WINDOW_CYCLES = 12


@dataclass(frozen=True)
class Settling:
    settle_time: float
    settled_db: float
    strobe_error_db: float
    drift_db: float


def envelope(t, v, f0, t0, t1, cycles=1):
    """Amplitude of the f0 component in windows of `cycles` periods, one period apart.

    The windows start at t0 and the last one ends at or before t1. Returns the centre
    time and the amplitude of each window.
    """
    t = np.asarray(t)
    v = np.asarray(v)
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasurementError(f"frequency must be positive, got {f0}")
    if t.ndim != 1 or len(t) < 2 or t.shape != v.shape:
        raise MeasurementError("time and signal must be equal vectors of two samples or more")
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise MeasurementError("time and signal must be real; pass a transient plot")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not rising")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(
            f"[{t0:.6g}, {t1:.6g}] s lies outside the data [{t[0]:.6g}, {t[-1]:.6g}] s")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"a window must be a whole number of periods, got {cycles}")
    period = 1.0 / f0
    width = cycles * period
    count = int(math.floor((t1 - t0) * f0 + 1e-6)) - cycles + 1
    if count < 1:
        raise MeasurementError(f"[{t0:.6g}, {t1:.6g}] s holds no window of {cycles} periods")

    centres, amplitudes = [], []
    for k in range(count):
        start = t0 + k * period
        stop = min(start + width, t1)
        # slice around the window first, so that a long run is not scanned once a period
        lo = max(int(np.searchsorted(t, start, side="left")) - 1, 0)
        hi = min(int(np.searchsorted(t, stop, side="right")) + 1, len(t))
        amplitudes.append(abs(phasor(t[lo:hi], v[lo:hi], f0, start, stop)))
        centres.append(start + 0.5 * width)
    return np.array(centres), np.array(amplitudes)


def level_db(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(~(amplitude > 0)):
        raise MeasurementError("the envelope reaches zero, so it has no level in dB")
    return 20.0 * np.log10(amplitude)


def hold_drift_db(t, v, f0, end, hold=HOLD, cycles=WINDOW_CYCLES):
    """Envelope over the last `hold` seconds before `end`: its spread in dB and its mean level."""
    if not f0 > 0 or not math.isfinite(f0):
        raise MeasurementError(f"frequency must be positive, got {f0}")
    start = end - round(hold * f0) / f0
    _, amplitudes = envelope(t, v, f0, start, end, cycles)
    if len(amplitudes) < 2:
        raise MeasurementError(f"the last {hold * 1e9:.3g} ns hold fewer than two windows")
    levels = level_db(amplitudes)
    return float(np.ptp(levels)), float(np.mean(levels))


def settling(t, v, f0, edge, end, strobe, band_db=BAND_DB, hold=HOLD,
             hold_drift_db_max=HOLD_DRIFT_DB, cycles=WINDOW_CYCLES):
    """Settling of the f0 envelope after a step at `edge`, held until `end`.

    The settled level is taken over the last `hold` seconds before `end`, and the envelope
    must move less than hold_drift_db_max there. settle_time runs from the edge to the moment
    the envelope last enters the band of +-band_db about the settled level.
    strobe_error_db is the envelope at edge + strobe less the settled level.
    """
    if not end - hold > edge:
        raise MeasurementError(
            f"the hold from {edge:.6g} s to {end:.6g} s is not longer than its {hold:.3g} s "
            "settled window")
    if not 0 < strobe <= end - edge:
        raise MeasurementError(f"the strobe {strobe:.3g} s after the edge lies outside the hold")

    drift, settled = hold_drift_db(t, v, f0, end, hold, cycles)
    if drift >= hold_drift_db_max:
        raise MeasurementError(
            f"the envelope moves {drift:.3f} dB over the last {hold * 1e9:.3g} ns before "
            f"{end * 1e9:.4g} ns, not less than {hold_drift_db_max} dB, so it has not settled")

    centres, amplitudes = envelope(t, v, f0, edge, end, cycles)
    deviation = np.abs(level_db(amplitudes) - settled)
    outside = np.flatnonzero(deviation > band_db)
    if len(outside) == 0:
        settle_time = 0.0
    else:
        last = int(outside[-1])
        if last + 1 >= len(deviation):
            raise MeasurementError("the envelope is outside the band at the end of the hold")
        before, after = deviation[last], deviation[last + 1]
        fraction = (before - band_db) / (before - after)
        crossing = centres[last] + fraction * (centres[last + 1] - centres[last])
        settle_time = float(crossing - edge)

    at_strobe = edge + strobe
    if not centres[0] <= at_strobe <= centres[-1]:
        raise MeasurementError(f"the strobe at {at_strobe:.6g} s lies outside the envelope")
    strobe_error = float(np.interp(at_strobe, centres, level_db(amplitudes)) - settled)
    return Settling(settle_time=settle_time, settled_db=settled, strobe_error_db=strobe_error,
                    drift_db=drift)
