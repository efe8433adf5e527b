import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MeasurementError  # noqa: E402
from squall_meas import waveform  # noqa: E402

F0 = 2.4e9
PERIOD = 1 / F0


def signal(t):
    # DC offset, fundamental at 1.2 V and 40 degrees, and a second harmonic
    return (0.35 + 1.2 * np.cos(2 * np.pi * F0 * t + np.radians(40))
            + 0.3 * np.cos(2 * np.pi * 2 * F0 * t - 1.0))


def uneven_time(periods, points_per_period, seed=3):
    rng = np.random.default_rng(seed)
    count = periods * points_per_period
    steps = rng.uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * periods * PERIOD))


def test_phasor_of_known_cosine():
    t = uneven_time(20, 200)
    value = waveform.phasor(t, signal(t), F0, 5 * PERIOD, 15 * PERIOD)
    assert abs(value) == pytest.approx(1.2, rel=1e-3)
    assert np.degrees(np.angle(value)) == pytest.approx(40, abs=0.1)


def test_phasor_phase_refers_to_time_zero():
    t = uneven_time(20, 200)
    first = waveform.phasor(t, signal(t), F0, 2 * PERIOD, 5 * PERIOD)
    later = waveform.phasor(t, signal(t), F0, 11.5 * PERIOD, 14.5 * PERIOD)
    assert abs(first - later) < 2e-3


def test_phasor_of_sine_lags():
    t = np.linspace(0, 4 * PERIOD, 801)
    value = waveform.phasor(t, np.sin(2 * np.pi * F0 * t), F0, 0, 4 * PERIOD)
    assert value == pytest.approx(-1j, abs=1e-4)


def test_phasor_exact_on_piecewise_linear_signal():
    # a triangle sampled only at its corners has fundamental 8/pi^2 times its peak
    t = np.arange(0, 8 * 4 + 1) * PERIOD / 4
    v = np.tile([1.0, 0.0, -1.0, 0.0], 9)[:len(t)]
    value = waveform.phasor(t, v, F0, 0, 8 * PERIOD, minimum_points=4)
    assert value == pytest.approx(8 / np.pi ** 2, rel=1e-12)


def test_phasor_needs_whole_periods():
    t = uneven_time(20, 200)
    with pytest.raises(MeasurementError, match="whole number"):
        waveform.phasor(t, signal(t), F0, 5 * PERIOD, 15.5 * PERIOD)
    with pytest.raises(MeasurementError, match="whole number"):
        waveform.phasor(t, signal(t), F0, 5 * PERIOD, 5.4 * PERIOD)


def test_phasor_window_outside_data():
    t = uneven_time(20, 200)
    with pytest.raises(MeasurementError, match="outside the data"):
        waveform.phasor(t, signal(t), F0, 15 * PERIOD, 25 * PERIOD)
    with pytest.raises(MeasurementError, match="not before"):
        waveform.phasor(t, signal(t), F0, 15 * PERIOD, 5 * PERIOD)


def test_phasor_too_few_samples():
    t = uneven_time(20, 6)
    with pytest.raises(MeasurementError, match="fewer than 16 a period"):
        waveform.phasor(t, signal(t), F0, 5 * PERIOD, 15 * PERIOD)


def test_phasor_rejects_nan():
    t = uneven_time(20, 200)
    v = signal(t)
    v[1000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        waveform.phasor(t, v, F0, 5 * PERIOD, 15 * PERIOD)


def test_average():
    t = uneven_time(20, 200)
    assert waveform.average(t, signal(t), 5 * PERIOD, 15 * PERIOD) == pytest.approx(0.35, abs=1e-4)
    ramp = np.linspace(0, 1, 11)
    assert waveform.average(ramp, 3 * ramp, 0.2, 0.6) == pytest.approx(1.2, rel=1e-12)
    with pytest.raises(MeasurementError, match="outside the data"):
        waveform.average(ramp, ramp, -0.1, 0.5)


def test_peak():
    t = np.linspace(0, 1, 11)
    v = np.array([0, 1, -3, 2, 0, 0, 0, 5, 0, 0, 0], dtype=float)
    assert waveform.peak(t, v, 0.0, 0.5) == 3.0
    assert waveform.peak(t, v, 0.5, 1.0) == 5.0


def test_power_conversions():
    assert waveform.power_dbm(1.0, 50) == pytest.approx(10.0, abs=1e-12)
    assert waveform.power_dbm(1.0j, 50) == pytest.approx(10.0, abs=1e-12)
    assert waveform.vpeak_from_dbm(10.0, 50) == pytest.approx(1.0)
    assert waveform.dbm(1e-3) == pytest.approx(0.0)
    assert waveform.watts(20.0) == pytest.approx(0.1)
    # a 2 V peak EMF behind 50 ohm makes 1 V peak in a matched load
    assert waveform.available_dbm(2.0, 50) == pytest.approx(10.0)
    assert waveform.emf_from_available_dbm(10.0, 50) == pytest.approx(2.0)
    with pytest.raises(MeasurementError, match="positive"):
        waveform.dbm(0.0)
    with pytest.raises(MeasurementError, match="resistance"):
        waveform.power_dbm(1.0, 0)
