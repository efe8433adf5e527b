import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MeasurementError, compression_point, drain_efficiency  # noqa: E402

GAIN_DB = 15.0
PSAT_DBM = 12.0
SMOOTHNESS = 2.0


def rapp(pin_dbm):
    linear = 10 ** ((pin_dbm + GAIN_DB - PSAT_DBM) / 10)
    return pin_dbm + GAIN_DB - 10 / SMOOTHNESS * np.log10(1 + linear ** SMOOTHNESS)


def rapp_p1db_in():
    return PSAT_DBM - GAIN_DB + 10 / SMOOTHNESS * np.log10(10 ** (SMOOTHNESS / 10) - 1)


def test_rapp_fine_steps():
    pin = np.arange(-30.0, 5.0, 0.1)
    result = compression_point(pin, rapp(pin))
    assert rapp_p1db_in() == pytest.approx(-4.164, abs=1e-3)
    assert result.gain_db == pytest.approx(GAIN_DB, abs=1e-3)
    assert result.p1db_in_dbm == pytest.approx(rapp_p1db_in(), abs=0.01)
    assert result.p1db_out_dbm == pytest.approx(rapp_p1db_in() + GAIN_DB - 1, abs=0.01)
    assert pin[result.index] >= rapp_p1db_in() > pin[result.index - 1]


def test_rapp_one_db_steps():
    pin = np.arange(-25.0, 3.0, 1.0)
    result = compression_point(pin, rapp(pin))
    assert result.p1db_out_dbm == pytest.approx(rapp_p1db_in() + GAIN_DB - 1, abs=0.1)
    assert result.index == int(np.searchsorted(pin, rapp_p1db_in()))


def test_tanh_voltage_model():
    # vout = vsat tanh(a vin / vsat) into 50 ohm from an available-power input
    pin = np.arange(-50.0, 10.0, 0.05)
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (pin / 10))
    gain = 10 ** (GAIN_DB / 20)
    vsat = 1.2
    vout = vsat * np.tanh(gain * vin / vsat)
    pout = 10 * np.log10(vout ** 2 / 100 / 1e-3)
    result = compression_point(pin, pout)
    # tanh(x)/x = 10^(-1/20) at x = 0.61247
    vin_1db = 0.61247 * vsat / gain
    expected_in = 10 * np.log10(vin_1db ** 2 / 100 / 1e-3)
    assert result.p1db_in_dbm == pytest.approx(expected_in, abs=0.01)
    assert result.gain_db == pytest.approx(GAIN_DB, abs=1e-3)


def test_interpolation_between_steps():
    pin = np.array([-10.0, -9.0, -8.0, -7.0, -6.0, -5.0])
    compression = np.array([0.0, 0.0, 0.0, 0.4, 0.8, 1.2])
    result = compression_point(pin, pin + 14.0 - compression)
    assert result.index == 5
    assert result.p1db_in_dbm == pytest.approx(-5.5)
    assert result.p1db_out_dbm == pytest.approx(-5.5 + 13.0)
    assert result.gain_db == pytest.approx(14.0)


def test_gain_expansion_before_compression():
    pin = np.array([-10.0, -9.0, -8.0, -7.0, -6.0, -5.0, -4.0])
    compression = np.array([0.0, 0.0, 0.0, -0.3, 0.5, 1.5, 2.5])
    result = compression_point(pin, pin + 14.0 - compression)
    assert result.index == 5
    assert result.p1db_in_dbm == pytest.approx(-5.5)


def test_never_compresses():
    pin = np.arange(-30.0, -10.0, 1.0)
    with pytest.raises(MeasurementError, match="never compresses"):
        compression_point(pin, rapp(pin))


def test_bad_sweeps():
    pin = np.arange(-25.0, 3.0, 1.0)
    pout = rapp(pin)
    with pytest.raises(MeasurementError, match="rise strictly"):
        compression_point(pin[::-1], pout[::-1])
    flat = pin.copy()
    flat[5] = flat[4]
    with pytest.raises(MeasurementError, match="rise strictly"):
        compression_point(flat, pout)
    with pytest.raises(MeasurementError, match="steps"):
        compression_point(pin, pout[:-1])
    broken = pout.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        compression_point(pin, broken)
    with pytest.raises(MeasurementError, match="start the sweep lower"):
        compression_point(np.arange(0.0, 10.0), rapp(np.arange(0.0, 10.0)))


def test_drain_efficiency():
    # 1 V and 20 mA peak in phase give 10 mW against 36 mW of DC power
    assert drain_efficiency(1.0, 0.02, 1.8, 0.02) == pytest.approx(100 * 10 / 36)
    rotated = np.exp(1j * 0.7)
    assert drain_efficiency(rotated, 0.02 * rotated, 1.8, 0.02) == pytest.approx(100 * 10 / 36)
    assert drain_efficiency(1.0, 0.02 * np.exp(1j * np.pi / 3), 1.8, 0.02) == pytest.approx(
        100 * 5 / 36)


def test_drain_efficiency_errors():
    with pytest.raises(MeasurementError, match="not positive"):
        drain_efficiency(1.0, 0.02, 1.8, -0.02)
    with pytest.raises(MeasurementError, match="not positive"):
        drain_efficiency(1.0, 0.02, 0.0, 0.02)
    with pytest.raises(MeasurementError, match="current direction"):
        drain_efficiency(1.0, -0.02, 1.8, 0.02)
    with pytest.raises(MeasurementError, match="NaN"):
        drain_efficiency(np.nan, 0.02, 1.8, 0.02)
