import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from squall_meas import MeasurementError  # noqa: E402
from squall_meas import envelope_model as law  # noqa: E402

VSAT = {7: 1.07, 11: 1.42, 15: 1.60}
EXPANSION, A_HALF, SMOOTH = 0.49, 0.075, 1.8
GAINS = [15.0 + 0.5 * code for code in range(16)]


def synthetic_steps():
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(-32, -1) / 10))
    return {code: (a, law.output(a, GAINS[code], VSAT[code], EXPANSION, A_HALF, SMOOTH))
            for code in law.STEPPED_CODES}


# equations

def test_output_is_the_gain_at_small_drive_and_vsat_at_large():
    assert law.output(1e-5, 20.0, 1.5, 0.0, 0.1, 2.0) == pytest.approx(1e-4, rel=1e-6)
    assert law.output(100.0, 20.0, 1.5, 0.0, 0.1, 2.0) == pytest.approx(1.5, rel=1e-4)


def test_expansion_raises_the_gain_well_above_the_half_drive():
    small = law.linear_output(1e-6, 0.0, 0.5, 0.1) / 1e-6
    large = law.linear_output(10.0, 0.0, 0.5, 0.1) / 10.0
    half = law.linear_output(0.1, 0.0, 0.5, 0.1) / 0.1
    assert small == pytest.approx(1.0, rel=1e-6)
    assert large == pytest.approx(1.5, rel=1e-3)
    assert half == pytest.approx(1.25, rel=1e-9)


def test_vsat_between_and_below_the_stepped_codes():
    assert law.vsat_at(9, VSAT) == pytest.approx(1.07 + 0.5 * 0.35)
    assert law.vsat_at(13, VSAT) == pytest.approx(1.42 + 0.5 * 0.18)
    assert law.vsat_at(3, VSAT) == pytest.approx(1.07 * 4 / 8)
    assert law.vsat_at(15, VSAT) == pytest.approx(1.60)


def test_detector_rises_with_power_and_is_zero_at_the_trip():
    k, tgtref, d = 0.33, 0.9, 0.2
    trip = math.sqrt(2) * d / k
    assert law.detector_diff(trip, tgtref + 2 * d, tgtref, k, 1.0, 0.0) == pytest.approx(0.0)
    assert law.detector_diff(1.1 * trip, tgtref + 2 * d, tgtref, k, 1.0, 0.0) > 0
    assert law.detector_diff(0.9 * trip, tgtref + 2 * d, tgtref, k, 1.0, 0.0) < 0


def test_harmonics_move_the_trip_by_their_power_ratio():
    k, tgtref, d = 0.33, 0.9, 0.2
    trip = math.sqrt(2) * d / k
    early = trip / math.sqrt(1.12)
    assert law.detector_diff(early, tgtref + 2 * d, tgtref, k, 1.0, 0.0, 0.12) \
        == pytest.approx(0.0, abs=1e-12)
    assert law.detector_diff(early, tgtref + 2 * d, tgtref, k, 1.0, 0.0) < 0


def test_harmonic_ratio_and_its_code_law():
    assert law.harmonic_ratio(2.0, [0.4 + 0.3j, 0.2j]) == pytest.approx((0.25 + 0.04) / 4)
    assert law.harmonic_ratio(-1.0, [0.1]) == pytest.approx(0.01)
    harmonic = {7: 0.15, 11: 0.07, 15: 0.03}
    assert law.harmonic_at(9, harmonic) == pytest.approx(0.11)
    assert law.harmonic_at(13, harmonic) == pytest.approx(0.05)
    assert law.harmonic_at(2, harmonic) == pytest.approx(0.15)
    with pytest.raises(MeasurementError):
        law.harmonic_ratio(0.0, [0.1])
    with pytest.raises(MeasurementError):
        law.harmonic_ratio(1.0, [float("nan")])
    with pytest.raises(MeasurementError):
        law.harmonic_ratio(1.0, [])


# power fit

def test_power_fit_recovers_known_parameters():
    fit = law.fit_power(GAINS, synthetic_steps())
    assert fit.expansion == pytest.approx(EXPANSION, rel=1e-3)
    assert fit.a_half == pytest.approx(A_HALF, rel=1e-3)
    assert fit.smooth == pytest.approx(SMOOTH, rel=1e-3)
    for code, value in VSAT.items():
        assert fit.vsat[code] == pytest.approx(value, rel=1e-3)
    assert fit.worst_db < 1e-3


def test_power_fit_holds_the_half_drive_near_the_sweep():
    # a gain that still rises as a bare a^2 term at the top of the sweep
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(-32, -1) / 10))
    steps = {code: (a, law.output(a, GAINS[code], VSAT[code], 4e6, 400.0, SMOOTH))
             for code in law.STEPPED_CODES}
    fit = law.fit_power(GAINS, steps)
    assert fit.a_half <= law.A_HALF_CAP * a.max() * (1 + 1e-9)
    assert fit.worst_db < 0.05


def test_power_fit_survives_data_far_from_its_start():
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.arange(-32, -1) / 10))
    steps = {code: (a, law.output(a, GAINS[code] - 12, VSAT[code] * 3, 40.0, 1e-3, 0.6))
             for code in law.STEPPED_CODES}
    fit = law.fit_power(GAINS, steps)
    assert np.isfinite(fit.worst_db)
    assert 0 < fit.a_half <= law.A_HALF_CAP * a.max()


def test_power_fit_names_its_worst_misfit():
    steps = synthetic_steps()
    a, vout = steps[11]
    bent = vout.copy()
    bent[5] *= 10 ** (0.5 / 20)
    steps[11] = (a, bent)
    fit = law.fit_power(GAINS, steps)
    assert 0.2 < fit.worst_db < 0.5
    assert fit.rms_db < fit.worst_db


@pytest.mark.parametrize("change", ["short_gains", "missing_code", "nan", "negative"])
def test_power_fit_rejects_bad_input(change):
    gains, steps = list(GAINS), synthetic_steps()
    if change == "short_gains":
        gains = gains[:15]
    elif change == "missing_code":
        del steps[11]
    elif change == "nan":
        a, vout = steps[7]
        vout = vout.copy()
        vout[3] = np.nan
        steps[7] = (a, vout)
    else:
        a, vout = steps[15]
        steps[15] = (-a, vout)
    with pytest.raises(MeasurementError):
        law.fit_power(gains, steps)


# phase fit

def test_phase_fit_recovers_known_coefficients_and_signs():
    fit = law.fit_power(GAINS, synthetic_steps())
    phases = {}
    for code, (a, _) in synthetic_steps().items():
        u = law.linear_output(a, GAINS[code], fit.expansion, fit.a_half)
        phases[code] = (a, -100 + law.phase_shift(a, u, fit.vsat[code], 40.0, -25.0, fit.a_half))
    result = law.fit_phase(fit, phases)
    assert result.pm_expansion_deg == pytest.approx(40.0, rel=1e-3)
    assert result.pm_compression_deg == pytest.approx(-25.0, rel=1e-3)
    assert result.rms_deg < 1e-6


# detector fit

def detector_rows(k=0.33, a_det=0.9, v_off=-0.002, tgtref=0.9, order=1):
    rows = []
    for d in (0.13, 0.24, 0.42)[::order]:
        trip = math.sqrt(2) * d / k
        for ratio in (0.7, 0.85, 1.0, 1.2, 1.4):
            amplitude = trip * ratio * 1.003
            rows.append((tgtref + 2 * d, amplitude,
                         float(law.detector_diff(amplitude, tgtref + 2 * d, tgtref, k, a_det,
                                                 v_off)), 1e-5))
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_detector_fit_recovers_tap_ratio_and_offset_in_either_order(order):
    fit = law.fit_detector(detector_rows(order=order), 0.9)
    # the trip is found by a straight line in amplitude squared, which is exact for a square law
    assert fit.k_det == pytest.approx(0.33, rel=1e-6)
    assert fit.v_off == pytest.approx(-0.002, rel=1e-4)
    assert fit.a_det == pytest.approx(0.9, rel=1e-6)
    assert fit.worst_db < 1e-6


def test_detector_fit_ignores_drift_away_from_the_trip():
    rows = detector_rows()
    rows[4] = rows[4][:3] + (5e-3,)
    assert law.fit_detector(rows, 0.9).k_det == pytest.approx(0.33, rel=1e-6)


def test_detector_fit_sees_a_halved_tap_ratio():
    fit = law.fit_detector(detector_rows(k=0.165), 0.9)
    assert fit.k_det == pytest.approx(0.165, rel=1e-6)


def test_detector_fit_rejects_bad_input():
    rows = detector_rows()
    with pytest.raises(MeasurementError, match="finite"):
        law.fit_detector(rows[:3] + [(1.2, float("nan"), 0.0, 0.0)] + rows[4:], 0.9)
    with pytest.raises(MeasurementError, match="do not rise"):
        law.fit_detector(rows[:5][::-1] + rows[5:], 0.9)
    with pytest.raises(MeasurementError, match="crosses zero"):
        law.fit_detector([(t, a, abs(v) + 0.01, w) for t, a, v, w in rows], 0.9)
    # the rows either side of the first trip are 1.6 dB apart and differ by 6.7 mV
    with pytest.raises(MeasurementError, match="still moves"):
        law.fit_detector(rows[:2] + [rows[2][:3] + (0.6e-3,)] + rows[3:], 0.9)
    assert law.fit_detector(rows[:2] + [rows[2][:3] + (0.3e-3,)] + rows[3:], 0.9).k_det \
        == pytest.approx(0.33, rel=1e-6)
    with pytest.raises(MeasurementError, match="finite"):
        law.fit_detector([row[:3] for row in rows], 0.9)
    with pytest.raises(MeasurementError, match="two targets"):
        law.fit_detector(rows[:5], 0.9)
    with pytest.raises(MeasurementError, match="no detector steps"):
        law.fit_detector([], 0.9)


# targets of the model bench

def test_targets_cover_both_ends_and_every_code_step():
    import model
    levels = [-12 + 1.6 * code - 0.05 * code * code for code in range(16)]
    chosen = model.targets(levels)
    top = levels[15]
    assert min(chosen) == pytest.approx(top - 6.0)
    assert max(chosen) == pytest.approx(top)
    for code in range(15):
        low = levels[code] - model.TRIP_OFFSET_DB
        high = levels[code + 1] - model.TRIP_OFFSET_DB
        if low >= top - 6.0 and high <= top:
            assert any(low < value < high for value in chosen), code


# logic parameter header from a model log

def model_log():
    names = [f"gain_db_{code}" for code in range(16)] + [
        "expansion", "a_half", "vsat_7", "vsat_11", "vsat_15", "smooth", "harm_7", "harm_11",
        "harm_15", "k_det", "a_det", "v_off"]
    return "\n".join(f"pa_env {name} {index + 0.5}" for index, name in enumerate(names))


def test_svh_takes_every_parameter_from_the_log():
    import model_svh
    values = model_svh.parameters("err_max_db = 1.2\n" + model_log())
    assert values["gain_db_0"] == 0.5 and values["gain_db_15"] == 15.5
    assert values["v_off"] == 27.5
    text = model_svh.header(values, "a run")
    assert "parameter real GAIN_DB_15 = 15.5," in text
    assert text.rstrip().endswith("parameter real V_OFF = 27.5")


def test_svh_rejects_a_missing_or_doubled_parameter():
    import model_svh
    lines = model_log().splitlines()
    with pytest.raises(ValueError, match="k_det"):
        model_svh.parameters("\n".join(line for line in lines if "k_det" not in line))
    with pytest.raises(ValueError, match="twice"):
        model_svh.parameters("\n".join(lines + [lines[3]]))
