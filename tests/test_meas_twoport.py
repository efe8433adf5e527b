import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import (MeasurementError, fmax_extrapolated, mason_u, mu,  # noqa: E402
                         mu_min, read_plot, s_from_y, y_from_s, y_parameters)

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = CASES / "meas_raw"

GM, GDS, CGS, RG = 10e-3, 1e-3, 50e-15, 20.0


def fet_y(f, cgd):
    # intrinsic FET with a series gate resistance added in Z
    omega = 2 * math.pi * np.asarray(f, dtype=float)
    intrinsic = np.empty((len(omega), 2, 2), dtype=complex)
    intrinsic[:, 0, 0] = 1j * omega * (CGS + cgd)
    intrinsic[:, 0, 1] = -1j * omega * cgd
    intrinsic[:, 1, 0] = GM - 1j * omega * cgd
    intrinsic[:, 1, 1] = GDS + 1j * omega * cgd
    z = np.linalg.inv(intrinsic)
    z[:, 0, 0] += RG
    return np.linalg.inv(z)


def fmax_formula(cgd):
    ft = GM / (2 * math.pi * (CGS + cgd))
    return ft / (2 * math.sqrt(RG * (GDS + 2 * math.pi * ft * cgd)))


def test_u_of_fet_without_cgd():
    f = np.logspace(8, 11, 31)
    u = mason_u(fet_y(f, 0.0))
    expected = GM ** 2 / (4 * (2 * math.pi * f) ** 2 * CGS ** 2 * RG * GDS)
    assert np.allclose(u, expected, rtol=1e-9)
    result = fmax_extrapolated(f, u)
    ft = GM / (2 * math.pi * CGS)
    assert result.fmax == pytest.approx(ft / (2 * math.sqrt(RG * GDS)), rel=1e-9)
    assert result.fmax == pytest.approx(112.54e9, rel=1e-4)
    assert result.band == (pytest.approx(1e8), pytest.approx(1e11))


@pytest.mark.parametrize("cgd", [5e-15, 10e-15])
def test_fmax_of_fet_with_cgd(cgd):
    f = np.logspace(8, 11, 61)
    result = fmax_extrapolated(f, mason_u(fet_y(f, cgd)))
    assert result.fmax == pytest.approx(fmax_formula(cgd), rel=0.03)
    assert result.fmax < fmax_formula(0.0) / 1.4


def test_fmax_uses_only_the_minus_20_band():
    # U at -20 dB/decade up to 10 GHz, then -40 dB/decade, so a fit over the
    # whole sweep would come out low
    f = np.logspace(8, 12, 81)
    u = (50e9 / f) ** 2
    u = np.where(f > 10e9, u * (10e9 / f) ** 2, u)
    result = fmax_extrapolated(f, u)
    assert result.fmax == pytest.approx(50e9, rel=1e-9)
    assert result.band == (pytest.approx(1e8), pytest.approx(1e10))


def test_fmax_without_band():
    f = np.logspace(8, 11, 31)
    with pytest.raises(MeasurementError, match="no band"):
        fmax_extrapolated(f, (50e9 / f) ** 1.5)
    short = np.where(f < 2e8, (50e9 / f) ** 2, (50e9 / f) ** 3)
    with pytest.raises(MeasurementError, match="no band"):
        fmax_extrapolated(f, short)
    with pytest.raises(MeasurementError, match="rising"):
        fmax_extrapolated(f[::-1], (50e9 / f) ** 2)


def test_y_s_round_trip():
    f = np.logspace(9, 10, 5)
    y = fet_y(f, 8e-15)
    s = s_from_y(y)
    assert np.allclose(y_from_s(s), y, rtol=1e-12, atol=1e-15)
    assert np.allclose(s_from_y(y_from_s(s)), s, rtol=1e-12, atol=1e-15)


def test_s_of_known_networks():
    # 25 ohm to ground at each port: S11 = S22 = -1/3, nothing passes
    shunt = np.array([[1 / 25, 0], [0, 1 / 25]])
    s = s_from_y(shunt)[0]
    assert np.allclose(s, [[-1 / 3, 0], [0, -1 / 3]])
    # a 100 ohm series resistor: S11 = 0.5, S21 = 0.5
    series = np.array([[1 / 100, -1 / 100], [-1 / 100, 1 / 100]])
    s = s_from_y(series)[0]
    assert np.allclose(s, [[0.5, 0.5], [0.5, 0.5]])
    # a transconductor into a shunt 50 ohm: S21 = -2 gm z0 / (1 + z0 g22)
    active = np.array([[0, 0], [0.04, 0.02]])
    s = s_from_y(active)[0]
    assert s[1, 0] == pytest.approx(-2 * 0.04 * 50 / 2)
    assert s[0, 1] == 0
    assert s[1, 1] == pytest.approx(0.0)
    assert s[0, 0] == pytest.approx(1.0)


def test_y_from_ngspice_runs():
    # meas_fet_ac.sp is the Cgd = 0 FET drawn with R, C and a G source
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    OUTPUT.mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / "meas_fet_ac.sp")], cwd=OUTPUT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    first = read_plot(OUTPUT / "meas_fet_port1.raw")
    second = read_plot(OUTPUT / "meas_fet_port2.raw")
    f = first["frequency"].real
    y = y_parameters(-first["i(vport1)"], -first["i(vport2)"],
                     -second["i(vport1)"], -second["i(vport2)"])
    assert np.allclose(y, fet_y(f, 0.0), rtol=1e-6, atol=1e-12)
    assert y[0, 1, 0].real == pytest.approx(GM, rel=1e-4)
    assert fmax_extrapolated(f, mason_u(y)).fmax == pytest.approx(112.54e9, rel=1e-4)


def test_y_parameters_errors():
    with pytest.raises(MeasurementError, match="length"):
        y_parameters([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(MeasurementError, match="NaN"):
        y_parameters([1, np.nan], [1, 2], [1, 2], [1, 2])
    with pytest.raises(MeasurementError, match="zero"):
        y_parameters([1], [1], [1], [1], v2=0)


def test_mu_of_known_two_ports():
    # matched 6 dB pad: mu = 1 / |S21|^2
    pad = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
    assert mu(pad)[0] == pytest.approx(4.0)
    # unilateral with S11 != S22: mu = 1 / |S22|, not 1 / |S11|
    unilateral = np.array([[0.6j, 0], [3.0, -0.8]])
    assert mu(unilateral)[0] == pytest.approx(1 / 0.8)
    # conditionally stable: |S22| > 1 gives mu below 1
    unstable = np.array([[0.3, 0], [3.0, 1.25]])
    assert mu(unstable)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_picks_the_least(order):
    f = np.array([1e9, 2e9, 3e9])[::order]
    s = np.array([[[0.2, 0], [2, 0.5]], [[0.2, 0], [2, 0.9]], [[0.2, 0], [2, 0.7]]])[::order]
    value, frequency = mu_min(f, s)
    assert value == pytest.approx(1 / 0.9)
    assert frequency == 2e9
    with pytest.raises(MeasurementError, match="frequencies"):
        mu_min(f[:2], s)
