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


def tgt_volts(target_dbm, k_tap, tgtref=TGTREF, r=R_LOAD):
    """V(TGT) that sets a target output power, tgtref + 2 k_tap sqrt(P r)."""
    target = _finite(target_dbm, "target")
    _check_constants(k_tap, tgtref, r)
    watts = 1e-3 * 10.0 ** (target / 10.0)
    return tgtref + 2.0 * k_tap * math.sqrt(watts * r)


def target_dbm(tgt, k_tap, tgtref=TGTREF, r=R_LOAD):
    """Output power target in dBm that V(TGT) = tgt sets."""
    tgt = _finite(tgt, "V(TGT)")
    _check_constants(k_tap, tgtref, r)
    if not tgt > tgtref:
        raise MeasurementError(f"V(TGT) {tgt} V is not above TGTREF {tgtref} V")
    watts = ((tgt - tgtref) / (2.0 * k_tap)) ** 2 / r
    return 10.0 * math.log10(watts / 1e-3)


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
