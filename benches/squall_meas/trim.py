import math

from .errors import MeasurementError

TGTREF = 0.9
R_LOAD = 50.0


def error_db(pout_dbm, target_dbm):
    """Trim error as a magnitude in dB, whichever side of the target."""
    pout = _finite(pout_dbm, "output power")
    target = _finite(target_dbm, "target")
    return abs(pout - target)


def worst_error_db(errors):
    """Largest trim error magnitude of a list."""
    if errors is None or len(errors) == 0:
        raise MeasurementError("no trim errors given")
    return max(abs(_finite(value, f"trim error {index}")) for index, value in enumerate(errors))


def largest_step_db(levels, span_db=6.0):
    """Largest step between neighbouring codes whose output lies within span_db of the top.

    levels maps each code to its output power in dBm and must hold every code from the lowest
    to the highest given. Returns (step_db, lower_code).
    """
    if not levels:
        raise MeasurementError("no code levels given")
    codes = sorted(int(code) for code in levels)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError(f"codes {codes} are not contiguous")
    power = {int(code): _finite(value, f"level of code {code}") for code, value in levels.items()}
    top = power[codes[-1]]
    steps = [(power[code + 1] - power[code], code) for code in codes[:-1]
             if power[code] >= top - span_db and power[code + 1] >= top - span_db]
    if not steps:
        raise MeasurementError(f"fewer than two codes lie within {span_db} dB of the top")
    return max(steps, key=lambda item: abs(item[0]))


def tgt_volts(target_dbm, k_tap, tgtref=TGTREF, r=R_LOAD, offset_db=0.0):
    """V(TGT) that sets a target output power, tgtref + 2 k_tap sqrt(P r 10^(offset/10))."""
    target = _finite(target_dbm, "target") + _finite(offset_db, "offset")
    _check_constants(k_tap, tgtref, r)
    watts = 1e-3 * 10.0 ** (target / 10.0)
    return tgtref + 2.0 * k_tap * math.sqrt(watts * r)


def target_dbm(tgt, k_tap, tgtref=TGTREF, r=R_LOAD, offset_db=0.0):
    """Output power target in dBm that V(TGT) = tgt sets, the inverse of tgt_volts."""
    tgt = _finite(tgt, "V(TGT)")
    offset = _finite(offset_db, "offset")
    _check_constants(k_tap, tgtref, r)
    if not tgt > tgtref:
        raise MeasurementError(f"V(TGT) {tgt} V is not above TGTREF {tgtref} V")
    watts = ((tgt - tgtref) / (2.0 * k_tap)) ** 2 / r
    return 10.0 * math.log10(watts / 1e-3) - offset


def _check_constants(k_tap, tgtref, r):
    if not _finite(k_tap, "k_tap") > 0:
        raise MeasurementError(f"k_tap must be positive, got {k_tap}")
    _finite(tgtref, "TGTREF")
    if not _finite(r, "load resistance") > 0:
        raise MeasurementError(f"load resistance must be positive, got {r}")


def _finite(value, label):
    if value is None:
        raise MeasurementError(f"{label} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{label} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{label} is {number}")
    return number
