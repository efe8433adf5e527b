"""Equations of the envelope model pa_env and their fit to transistor runs.

The amplitude law is the one that model/pa_env.va evaluates. a is the input's available
peak amplitude, vout the output peak amplitude into 50 ohm, both in volts.
"""
import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

STEPPED_CODES = (7, 11, 15)
CODES = 16
FIT_ITERATIONS = 200
A_HALF_CAP = 2.0
LIMIT = 30.0
DRIFT_LIMIT_DB = 0.1


@dataclass(frozen=True)
class PowerFit:
    gain_db: tuple
    vsat: dict
    expansion: float
    a_half: float
    smooth: float
    rms_db: float
    worst_db: float


@dataclass(frozen=True)
class DetectorFit:
    k_det: float
    a_det: float
    v_off: float
    worst_db: float


@dataclass(frozen=True)
class PhaseFit:
    pm_expansion_deg: float
    pm_compression_deg: float
    rms_deg: float


def vsat_at(code, vsat):
    """Saturated output amplitude at a code, linear between the stepped codes 7, 11 and 15."""
    v7, v11, v15 = (vsat[c] for c in STEPPED_CODES)
    code = np.asarray(code, dtype=float)
    return np.where(code < 7, v7 * (code + 1) / 8,
                    np.where(code < 11, v7 + (code - 7) / 4 * (v11 - v7),
                             v11 + (code - 11) / 4 * (v15 - v11)))


def harmonic_at(code, harmonic):
    """Harmonic power over the fundamental's at RFOUT, linear between codes 7, 11 and 15."""
    h7, h11, h15 = (harmonic[c] for c in STEPPED_CODES)
    code = np.asarray(code, dtype=float)
    return np.where(code < 7, h7,
                    np.where(code < 11, h7 + (code - 7) / 4 * (h11 - h7),
                             h11 + (code - 11) / 4 * (h15 - h11)))


def linear_output(a, gain_db, expansion, a_half):
    """Output before saturation: the small-signal gain, raised by the class-AB expansion."""
    a = np.asarray(a, dtype=float)
    y2 = (a / a_half) ** 2
    return 10 ** (np.asarray(gain_db) / 20) * (1 + expansion * y2 / (1 + y2)) * a


def output(a, gain_db, vsat, expansion, a_half, smooth):
    """pa_env's output amplitude: the expanded linear output limited by a Rapp law."""
    u = linear_output(a, gain_db, expansion, a_half)
    return u / (1 + (u / vsat) ** (2 * smooth)) ** (1 / (2 * smooth))


def phase_shift(a, u, vsat, expansion_deg, compression_deg, a_half):
    """AM-PM relative to small signal, in degrees."""
    y2 = (np.asarray(a, dtype=float) / a_half) ** 2
    x2 = (np.asarray(u, dtype=float) / vsat) ** 2
    return expansion_deg * y2 / (1 + y2) + compression_deg * x2 / (1 + x2)


def fit_power(gain_db, steps):
    """Fit expansion, its half-drive, smoothness and vsat at the stepped codes.

    gain_db holds the small-signal gain of all 16 codes, in dB from available input
    amplitude to output amplitude. steps maps each stepped code to (a, vout) arrays.
    """
    gains = _vector(gain_db, "small-signal gains")
    if len(gains) != CODES:
        raise MeasurementError(f"{len(gains)} small-signal gains given, not {CODES}")
    if sorted(steps) != sorted(STEPPED_CODES):
        raise MeasurementError(f"stepped codes {sorted(steps)} are not {list(STEPPED_CODES)}")
    data = []
    for code in STEPPED_CODES:
        a, vout = (_vector(values, f"code {code} steps") for values in steps[code])
        if len(a) != len(vout) or len(a) < 6:
            raise MeasurementError(f"code {code} has {len(a)} inputs and {len(vout)} outputs")
        if np.any(a <= 0) or np.any(vout <= 0):
            raise MeasurementError(f"code {code} holds an amplitude that is not positive")
        data.append((code, a, vout))

    # The expansion's half-drive is held below A_HALF_CAP times the largest input. Where the
    # gain still rises at the top of the sweep, expansion and a_half otherwise run off together
    # towards a bare a^2 term, whose two numbers mean nothing alone.
    cap = A_HALF_CAP * float(max(a.max() for _, a, _ in data))

    # the trial steps of the fit can be large, so the exponents are clipped
    def unpack(theta):
        expansion, logistic, smooth = np.exp(np.clip(theta[:3] * [1, -1, 1], -LIMIT, LIMIT))
        return float(expansion), cap / (1 + float(logistic)), float(smooth)

    def residual(theta):
        expansion, a_half, smooth = unpack(theta)
        vsat = dict(zip(STEPPED_CODES, np.exp(np.clip(theta[3:], -LIMIT, LIMIT))))
        # a trial that overflows gives a non-finite cost, which the fit rejects
        with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
            parts = [20 * np.log10(output(a, gains[code], vsat[code], expansion, a_half, smooth)
                                   / vout) for code, a, vout in data]
        return np.concatenate(parts)

    # start from the largest output seen at each code and a knee in the middle of the sweep
    a_all = np.concatenate([a for _, a, _ in data])
    half = float(np.median(a_all)) / cap
    start = [math.log(0.3), math.log(half / (1 - half)), math.log(2.0)]
    start += [math.log(1.2 * float(vout.max())) for _, _, vout in data]
    theta = _levenberg_marquardt(residual, np.array(start))
    errors = residual(theta)
    expansion, a_half, smooth = unpack(theta)
    return PowerFit(gain_db=tuple(float(g) for g in gains),
                    vsat={code: float(value) for code, value in
                          zip(STEPPED_CODES, np.exp(np.clip(theta[3:], -LIMIT, LIMIT)))},
                    expansion=expansion, a_half=a_half, smooth=smooth,
                    rms_db=float(np.sqrt(np.mean(errors ** 2))),
                    worst_db=float(np.max(np.abs(errors))))


def fit_phase(fit, steps):
    """Least-squares AM-PM coefficients from measured phase change at the stepped codes.

    steps maps each stepped code to (a, phase_deg), the phase relative to the source.
    The phase at the lowest step is taken as the small-signal phase.
    """
    rows, target = [], []
    for code in STEPPED_CODES:
        a, phase = (_vector(values, f"code {code} phase") for values in steps[code])
        u = linear_output(a, fit.gain_db[code], fit.expansion, fit.a_half)
        y2 = (a / fit.a_half) ** 2
        x2 = (u / fit.vsat[code]) ** 2
        e, c = y2 / (1 + y2), x2 / (1 + x2)
        rows.append(np.column_stack([e - e[0], c - c[0]]))
        target.append(phase - phase[0])
    matrix, target = np.vstack(rows), np.concatenate(target)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = matrix @ solution - target
    return PhaseFit(pm_expansion_deg=float(solution[0]), pm_compression_deg=float(solution[1]),
                    rms_deg=float(np.sqrt(np.mean(error ** 2))))


def detector_diff(vout, tgt, tgtref, k_det, a_det, v_off, harmonic=0.0):
    """pa_env's V(DETP) - V(DETN): square law of the tapped output against the target.

    vout is the fundamental's amplitude, and harmonic the power of the harmonics over the
    fundamental's, which the square law adds because the tap passes them unchanged.
    """
    d = (np.asarray(tgt, dtype=float) - tgtref) / 2
    mean_square = (k_det * np.asarray(vout, dtype=float)) ** 2 / 2 * (1 + np.asarray(harmonic))
    return a_det * (mean_square - d ** 2) + v_off


def harmonic_ratio(fundamental, harmonics):
    """Power of the harmonics over the fundamental's, from their complex amplitudes."""
    first = abs(complex(fundamental))
    if not first > 0 or not math.isfinite(first):
        raise MeasurementError(f"the fundamental's amplitude is {first}")
    values = [abs(complex(value)) for value in harmonics]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError("harmonic amplitudes must be a finite list")
    return sum(value ** 2 for value in values) / first ** 2


def fit_detector(rows, tgtref, drift_limit_db=DRIFT_LIMIT_DB):
    """Tap ratio and offset from the trip amplitude at each target, gain from the slopes.

    rows are (V(TGT), output amplitude, V(DETP) - V(DETN), drift) for steps that rise in
    amplitude at each V(TGT); drift is the change of the difference over the window before
    the one measured. At each V(TGT) the trip lies where the difference crosses zero, taken
    linearly in amplitude squared; the trips then give v_trip^2 = 2 (d^2 - v_off/a) / k^2.
    The two steps either side of each trip must have settled: their drift, taken in dB of
    trip through the slope between them, must lie within drift_limit_db.
    """
    if len(rows) == 0:
        raise MeasurementError("no detector steps given")
    table = np.array([[float(value) for value in row] for row in rows])
    if table.ndim != 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise MeasurementError("detector steps must be finite (tgt, amplitude, difference, "
                               "drift) rows")
    groups = []
    for tgt in _groups(table[:, 0]):
        part = table[np.abs(table[:, 0] - tgt) < 1e-3]
        amplitude, diff, drift = part[:, 1], part[:, 2], part[:, 3]
        if np.any(np.diff(amplitude) <= 0):
            raise MeasurementError(f"amplitudes at V(TGT) {tgt:.4f} do not rise")
        crossings = np.flatnonzero((diff[:-1] < 0) & (diff[1:] >= 0))
        if len(crossings) != 1:
            raise MeasurementError(f"the difference at V(TGT) {tgt:.4f} crosses zero "
                                   f"{len(crossings)} times upward, not once")
        k = crossings[0]
        v2 = amplitude ** 2
        slope_db = (diff[k + 1] - diff[k]) / (10 * math.log10(v2[k + 1] / v2[k]))
        moving_db = max(abs(drift[k]), abs(drift[k + 1])) / slope_db
        if moving_db > drift_limit_db:
            raise MeasurementError(f"the difference at V(TGT) {tgt:.4f} still moves by "
                                   f"{moving_db:.3f} dB of trip around the trip")
        slope = (diff[k + 1] - diff[k]) / (v2[k + 1] - v2[k])
        trip2 = v2[k] - diff[k] / slope
        groups.append(((tgt - tgtref) / 2, trip2, slope))
    if len(groups) < 2:
        raise MeasurementError("the detector needs steps at two targets at least")
    d = np.array([g[0] for g in groups])
    trip2 = np.array([g[1] for g in groups])
    slopes = np.array([g[2] for g in groups])
    if np.any(d <= 0):
        raise MeasurementError("V(TGT) must lie above TGTREF")
    (alpha, beta), *_ = np.linalg.lstsq(np.column_stack([d ** 2, np.ones_like(d)]), trip2,
                                        rcond=None)
    if not alpha > 0:
        raise MeasurementError(f"the trip does not rise with the target (alpha {alpha:.4g})")
    k_det = math.sqrt(2 / alpha)
    a_det = float(2 * np.mean(slopes) / k_det ** 2)
    v_off = float(-beta * a_det * k_det ** 2 / 2)
    model_trip2 = alpha * d ** 2 + beta
    worst = float(np.max(np.abs(10 * np.log10(model_trip2 / trip2))))
    return DetectorFit(k_det=k_det, a_det=a_det, v_off=v_off, worst_db=worst)


def _groups(values):
    kept = []
    for value in values:
        if not any(abs(value - seen) < 1e-3 for seen in kept):
            kept.append(float(value))
    return kept


def _levenberg_marquardt(residual, theta, iterations=FIT_ITERATIONS):
    damping = 1e-2
    error = residual(theta)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(theta)))
        for j in range(len(theta)):
            step = np.zeros_like(theta)
            step[j] = 1e-6
            jacobian[:, j] = (residual(theta + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12),
                                    -gradient)
            trial = theta + delta
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                theta, error, damping = trial, trial_error, max(damping / 3, 1e-9)
                improvement = cost - trial_cost
                cost = trial_cost
                break
            damping *= 4
            if damping > 1e9:
                return theta
        if improvement < 1e-12 * max(cost, 1e-30):
            break
    return theta


def _vector(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label} must be a finite list")
    return array
