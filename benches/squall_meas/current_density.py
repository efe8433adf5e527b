from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .waveform import _clip, _window_arrays, average

# kit technology LEF of sky130_fd_sc_hd at Tj = 90 C: wires in mA/um (average, rms), cuts in
# mA a cut (average)
WIRE_LIMITS = {
    "met1": (2.8, 6.1),
    "met2": (2.8, 6.1),
    "met3": (6.8, 14.9),
    "met4": (6.8, 14.9),
    "met5": (10.17, 22.34),
}
CUT_LIMITS = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}


@dataclass(frozen=True)
class Conductor:
    """A drawn wire (width in um) or an array of via cuts (count), on one layer."""
    name: str
    layer: str
    width_um: float = 0.0
    cuts: int = 0

    def __post_init__(self):
        if self.layer in WIRE_LIMITS:
            if not (np.isfinite(self.width_um) and self.width_um > 0) or self.cuts:
                raise MeasurementError(f"{self.name}: a {self.layer} wire needs a width only")
        elif self.layer in CUT_LIMITS:
            if not (isinstance(self.cuts, int) and self.cuts > 0) or self.width_um:
                raise MeasurementError(f"{self.name}: {self.layer} needs a whole count of cuts only")
        else:
            raise MeasurementError(f"{self.name}: no current limit for layer {self.layer!r}")


def rms(t, i, t0, t1):
    """Root-mean-square of the piecewise-linear signal over [t0, t1]."""
    t, i = _window_arrays(t, i, t0, t1, complex_ok=False)
    times, values = _clip(t, i, t0, t1)
    first, last = values[:-1], values[1:]
    square = np.sum((first * first + first * last + last * last) / 3.0 * np.diff(times))
    return float(np.sqrt(square / (t1 - t0)))


def ratio(conductor, average_a, rms_a):
    """Largest of the average and rms current over the LEF limit of the conductor.

    The LEF gives vias an average limit only, so their rms current is held to it as well.
    """
    for value in (average_a, rms_a):
        if not np.isfinite(value):
            raise MeasurementError(f"{conductor.name}: current is not finite ({value})")
    if rms_a < abs(average_a) * (1 - 1e-9):
        raise MeasurementError(f"{conductor.name}: rms {rms_a} A is below the average {average_a} A")
    average_ma, rms_ma = abs(average_a) * 1e3, rms_a * 1e3
    if conductor.layer in WIRE_LIMITS:
        limit_average, limit_rms = WIRE_LIMITS[conductor.layer]
        return max(average_ma / (conductor.width_um * limit_average),
                   rms_ma / (conductor.width_um * limit_rms))
    limit = CUT_LIMITS[conductor.layer] * conductor.cuts
    return max(average_ma, rms_ma) / limit


def ratios(conductors, t, currents, t0, t1):
    """Ratio of every conductor over [t0, t1]; currents maps each name to its waveform."""
    result = {}
    for conductor in conductors:
        if conductor.name not in currents:
            raise MeasurementError(f"no current for {conductor.name}")
        current = currents[conductor.name]
        result[conductor.name] = ratio(conductor, average(t, current, t0, t1),
                                       rms(t, current, t0, t1))
    if not result:
        raise MeasurementError("no conductors to judge")
    return result


def worst(values):
    """Name and value of the largest ratio."""
    if not values:
        raise MeasurementError("no ratios to compare")
    name = max(values, key=lambda key: values[key])
    if not np.isfinite(values[name]):
        raise MeasurementError(f"{name}: ratio is not finite")
    return name, values[name]
