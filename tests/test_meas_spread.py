import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MeasurementError, spread_pct  # noqa: E402

def test_spread_in_both_orders():
    assert spread_pct([1.0, 1.0, 1.0, 1.12]) == pytest.approx(0.09 / 1.03 * 100)
    assert spread_pct([1.12, 1.0, 1.0, 1.0]) == pytest.approx(0.09 / 1.03 * 100)
    assert spread_pct([0.88, 1.0, 1.0, 1.0]) == pytest.approx(0.09 / 0.97 * 100)


def test_spread_takes_magnitudes():
    assert spread_pct([1j, -1.0, 1.0, -1j]) == pytest.approx(0.0)
    assert spread_pct([2.0, 1.0]) == pytest.approx(100 / 3)


def test_spread_of_garbled_values_fails():
    with pytest.raises(MeasurementError):
        spread_pct([1.0])
    with pytest.raises(MeasurementError):
        spread_pct([0.0, 0.0])
    with pytest.raises(MeasurementError):
        spread_pct([1.0, float("nan")])
