from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

REFERENCE_STEPS = 3
LINEARITY_TOLERANCE_DB = 0.2


@dataclass(frozen=True)
class Compression:
    gain_db: float
    p1db_out_dbm: float
    p1db_in_dbm: float
    index: int


def compression_point(pin_dbm, pout_dbm, reference_steps=REFERENCE_STEPS,
                      linearity_tolerance_db=LINEARITY_TOLERANCE_DB):
    """Small-signal gain and 1 dB compression point of a stepped sweep.

    pin_dbm is the available input power of each step from the 50 ohm
    source and must rise strictly. The small-signal gain is the mean gain of
    the lowest reference_steps steps, whose gains must agree within
    linearity_tolerance_db. index is the first step whose
    compression reaches 1 dB, and both P1dB figures are interpolated
    linearly in input power between that step and the one before it.
    """
    pin = _as_vector(pin_dbm, "input power")
    pout = _as_vector(pout_dbm, "output power")
    if len(pin) != len(pout):
        raise MeasurementError(
            f"input and output have {len(pin)} and {len(pout)} steps")
    if not 1 <= reference_steps < len(pin):
        raise MeasurementError(
            f"{reference_steps} reference steps do not fit a sweep of {len(pin)} steps")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input power does not rise strictly from step to step")

    gain = pout - pin
    reference = gain[:reference_steps]
    if np.ptp(reference) > linearity_tolerance_db:
        raise MeasurementError(
            f"the lowest {reference_steps} steps differ in gain by {np.ptp(reference):.3f} dB, "
            f"more than {linearity_tolerance_db} dB; start the sweep lower")
    small_signal = float(np.mean(reference))
    compressed = small_signal - gain
    reached = np.flatnonzero(compressed >= 1.0)
    if len(reached) == 0:
        raise MeasurementError(
            f"the sweep never compresses by 1 dB (largest {compressed.max():.3f} dB "
            f"at {pin[np.argmax(compressed)]:.2f} dBm in)")
    index = int(reached[0])
    if index < reference_steps:
        raise MeasurementError(
            f"step {index} is already 1 dB compressed within the reference steps; "
            "start the sweep lower")

    before, after = compressed[index - 1], compressed[index]
    fraction = (1.0 - before) / (after - before)
    p1db_in = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    return Compression(gain_db=small_signal,
                       p1db_out_dbm=float(p1db_in + small_signal - 1.0),
                       p1db_in_dbm=float(p1db_in),
                       index=index)


def drain_efficiency(v_phasor, i_phasor, vdc, idc):
    """Drain efficiency in percent, 0.5 Re(V conj(I)) / (Vdc Idc).

    v_phasor is the fundamental voltage at the drain node. i_phasor is the
    fundamental current leaving the drain feed into the load, and idc the DC
    current flowing into the drain feed from the supply, both positive for a
    working amplifier. vdc is the DC voltage at the same node.
    """
    values = [v_phasor, i_phasor, vdc, idc]
    if any(not np.isfinite(value) for value in values):
        raise MeasurementError(f"drain efficiency input holds NaN or infinity: {values}")
    if np.iscomplexobj(vdc) or np.iscomplexobj(idc):
        raise MeasurementError("DC voltage and current must be real")
    dc_power = float(vdc) * float(idc)
    if not dc_power > 0:
        raise MeasurementError(
            f"DC power {dc_power:.4g} W is not positive (vdc {vdc:.4g} V, idc {idc:.4g} A)")
    rf_power = 0.5 * float(np.real(v_phasor * np.conj(i_phasor)))
    if rf_power < 0:
        raise MeasurementError(
            f"RF power {rf_power:.4g} W flows into the drain; check the current direction")
    return 100.0 * rf_power / dc_power


def _as_vector(values, label):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        raise MeasurementError(f"{label} must be real")
    array = array.astype(float)
    if array.ndim != 1 or len(array) < 2:
        raise MeasurementError(f"{label} must be a list of at least two steps")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{label} holds NaN or infinity")
    return array
