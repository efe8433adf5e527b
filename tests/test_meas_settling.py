import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MeasurementError, envelope, settling  # noqa: E402

F0 = 2.4e9
EDGE = 50e-9
TAU = 10e-9
STROBE = 60e-9
BAND_DB = 0.2


def stepped_sine(before, after, end, tau=TAU, step=5e-12):
    """Sine whose amplitude moves from `before` to `after` exponentially from EDGE."""
    t = np.arange(0.0, end + step / 2, step)
    amplitude = np.where(t < EDGE, before,
                         after + (before - after) * np.exp(-np.clip(t - EDGE, 0, None) / tau))
    return t, amplitude * np.sin(2 * np.pi * F0 * t + 0.3)


def expected_settle(before, after, tau=TAU):
    # time for the exponential to come within BAND_DB of the final amplitude
    ratio = 10 ** (BAND_DB / 20)
    distance = after * (ratio - 1) if before > after else after * (1 - 1 / ratio)
    return tau * math.log(abs(before - after) / distance)


def expected_strobe_db(before, after, tau=TAU):
    amplitude = after + (before - after) * math.exp(-STROBE / tau)
    return 20 * math.log10(amplitude / after)


def test_envelope_follows_a_known_amplitude():
    t, v = stepped_sine(0.5, 0.5, 20e-9)
    centres, amplitudes = envelope(t, v, F0, 1e-9, 11e-9)
    assert len(centres) == 24
    assert centres[0] == pytest.approx(1e-9 + 0.5 / F0)
    assert amplitudes == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("before, after", [(0.2, 1.0), (1.0, 0.6)])
def test_exponential_step_in_both_directions(before, after):
    t, v = stepped_sine(before, after, EDGE + 200e-9)
    result = settling(t, v, F0, EDGE, EDGE + 200e-9, STROBE)
    assert result.settle_time == pytest.approx(expected_settle(before, after), abs=0.2e-9)
    assert result.settled_db == pytest.approx(20 * math.log10(after), abs=0.01)
    assert result.strobe_error_db == pytest.approx(expected_strobe_db(before, after), abs=2e-3)
    assert math.copysign(1, result.strobe_error_db) == math.copysign(1, before - after)
    assert result.drift_db < 1e-3


def test_slower_step_takes_longer():
    t, v = stepped_sine(0.2, 1.0, EDGE + 300e-9, tau=20e-9)
    slow = settling(t, v, F0, EDGE, EDGE + 300e-9, STROBE)
    assert slow.settle_time == pytest.approx(expected_settle(0.2, 1.0, 20e-9), abs=0.2e-9)
    assert slow.settle_time > 1.9 * expected_settle(0.2, 1.0)


def test_step_inside_the_band_settles_at_once():
    t, v = stepped_sine(1.0, 1.01, EDGE + 100e-9)
    assert settling(t, v, F0, EDGE, EDGE + 100e-9, STROBE).settle_time == 0.0


def test_run_too_short_to_settle_fails():
    t, v = stepped_sine(0.2, 1.0, EDGE + 200e-9, tau=30e-9)
    with pytest.raises(MeasurementError, match="has not settled"):
        settling(t, v, F0, EDGE, EDGE + 80e-9, STROBE)


def test_hold_shorter_than_the_strobe_fails():
    t, v = stepped_sine(0.2, 1.0, EDGE + 100e-9)
    with pytest.raises(MeasurementError, match="strobe"):
        settling(t, v, F0, EDGE, EDGE + 40e-9, STROBE)
    with pytest.raises(MeasurementError, match="hold"):
        settling(t, v, F0, EDGE, EDGE + 10e-9, 5e-9)


def test_missing_or_garbled_input_fails():
    t, v = stepped_sine(0.2, 1.0, EDGE + 200e-9)
    end = EDGE + 200e-9
    with pytest.raises(MeasurementError):
        settling(t[:1], v[:1], F0, EDGE, end, STROBE)
    with pytest.raises(MeasurementError):
        settling(t, v[:-5], F0, EDGE, end, STROBE)
    broken = v.copy()
    broken[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        settling(t, broken, F0, EDGE, end, STROBE)
    shuffled = t.copy()
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    with pytest.raises(MeasurementError, match="rising"):
        settling(shuffled, v, F0, EDGE, end, STROBE)
    with pytest.raises(MeasurementError, match="outside the data"):
        settling(t, v, F0, EDGE, end + 10e-9, STROBE)
    with pytest.raises(MeasurementError, match="reaches zero"):
        settling(t, np.zeros_like(v), F0, EDGE, end, STROBE)
    with pytest.raises(MeasurementError, match="frequency"):
        settling(t, v, float("nan"), EDGE, end, STROBE)


def test_window_of_several_periods():
    t, v = stepped_sine(0.5, 0.5, 20e-9)
    centres, amplitudes = envelope(t, v, F0, 1e-9, 11e-9, cycles=12)
    assert len(centres) == 13
    assert centres[0] == pytest.approx(1e-9 + 6 / F0)
    assert amplitudes == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasurementError, match="whole number"):
        envelope(t, v, F0, 1e-9, 11e-9, cycles=1.5)
    with pytest.raises(MeasurementError, match="no window"):
        envelope(t, v, F0, 1e-9, 5e-9, cycles=12)


def test_cycle_to_cycle_noise_is_averaged():
    # 0.03 dB of alternating amplitude from one period to the next, as ngspice leaves at 20 ps
    t, v = stepped_sine(1.0, 1.0, EDGE + 100e-9)
    period = np.floor(t * F0).astype(int)
    noisy = v * np.where(period % 2 == 0, 10 ** (0.015 / 20), 10 ** (-0.015 / 20))
    with pytest.raises(MeasurementError, match="has not settled"):
        settling(t, noisy, F0, EDGE, EDGE + 100e-9, STROBE, hold_drift_db_max=0.02, cycles=1)
    result = settling(t, noisy, F0, EDGE, EDGE + 100e-9, STROBE, hold_drift_db_max=0.02)
    assert result.drift_db < 0.005
