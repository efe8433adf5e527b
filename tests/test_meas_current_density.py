import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MeasurementError  # noqa: E402
from squall_meas import current_density as density  # noqa: E402

F0 = 2.4e9
PERIOD = 1 / F0


def waveform(dc, peak, periods=10, points=200):
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    return t, dc + peak * np.sin(2 * math.pi * F0 * t)


def test_rms_of_sine_with_offset():
    t, i = waveform(3e-3, 4e-3)
    assert density.rms(t, i, 2 * PERIOD, 8 * PERIOD) == pytest.approx(
        math.sqrt(3e-3 ** 2 + 4e-3 ** 2 / 2), rel=1e-4)


def test_rms_of_a_constant_is_its_magnitude():
    t = np.linspace(0, 1e-9, 11)
    assert density.rms(t, np.full_like(t, -2e-3), 0.1e-9, 0.9e-9) == pytest.approx(2e-3)


def test_wire_ratio_takes_the_larger_of_average_and_rms():
    # 10 um of met2: average limit 28 mA, rms limit 61 mA
    wire = density.Conductor("bus", "met2", width_um=10)
    assert density.ratio(wire, 14e-3, 20e-3) == pytest.approx(0.5)
    assert density.ratio(wire, 5e-3, 30.5e-3) == pytest.approx(0.5)
    assert density.ratio(wire, -14e-3, 20e-3) == pytest.approx(0.5)


def test_wire_ratio_follows_the_layer():
    assert density.ratio(density.Conductor("a", "met5", width_um=2), 20.34e-3, 20.34e-3) == \
        pytest.approx(1.0)
    assert density.ratio(density.Conductor("a", "met3", width_um=2), 20.34e-3, 20.34e-3) == \
        pytest.approx(20.34 / 13.6)


def test_cut_ratio_holds_rms_to_the_average_limit():
    vias = density.Conductor("pad", "via1", cuts=2)
    assert density.ratio(vias, 0.1e-3, 0.58e-3) == pytest.approx(1.0)
    assert density.ratio(density.Conductor("pad", "via4", cuts=1), 0, 2.49e-3) == pytest.approx(1.0)


def test_ratios_over_a_window_and_worst_in_both_orders():
    t, strong = waveform(10e-3, 20e-3)
    _, weak = waveform(1e-3, 2e-3)
    conductors = [density.Conductor("strong", "met4", width_um=4),
                  density.Conductor("weak", "met4", width_um=4)]
    values = density.ratios(conductors, t, {"strong": strong, "weak": weak},
                            2 * PERIOD, 8 * PERIOD)
    rms_ma = math.sqrt(10 ** 2 + 20 ** 2 / 2)
    assert values["strong"] == pytest.approx(max(10 / 27.2, rms_ma / 59.6), rel=1e-3)
    assert values["weak"] == pytest.approx(values["strong"] / 10, rel=1e-3)
    assert density.worst(values) == ("strong", values["strong"])
    assert density.worst(dict(reversed(list(values.items()))))[0] == "strong"


def test_missing_current_fails():
    t, i = waveform(0, 1e-3)
    with pytest.raises(MeasurementError):
        density.ratios([density.Conductor("gone", "met1", width_um=1)], t, {"other": i},
                       0, 5 * PERIOD)


def test_garbled_conductors_fail():
    with pytest.raises(MeasurementError):
        density.Conductor("x", "met9", width_um=1)
    with pytest.raises(MeasurementError):
        density.Conductor("x", "via1", cuts=0)
    with pytest.raises(MeasurementError):
        density.Conductor("x", "met2", width_um=-1)
    with pytest.raises(MeasurementError):
        density.Conductor("x", "via2", width_um=1, cuts=2)


def test_garbled_currents_fail():
    wire = density.Conductor("bus", "met2", width_um=1)
    with pytest.raises(MeasurementError):
        density.ratio(wire, float("nan"), 1e-3)
    with pytest.raises(MeasurementError):
        density.ratio(wire, 2e-3, 1e-3)
    with pytest.raises(MeasurementError):
        density.worst({})
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        density.rms(t, np.where(t > 0.5e-9, np.nan, 0.0), 0, 1e-9)
