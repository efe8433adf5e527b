import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import (MeasurementError, error_db, largest_step_db, target_dbm, tgt_volts,  # noqa: E402
                         worst_error_db)


def test_error_is_a_magnitude():
    assert error_db(9.5, 8.0) == pytest.approx(1.5)
    assert error_db(8.0, 9.5) == pytest.approx(1.5)
    # a search that ends at the bottom code, 20 dB low
    assert error_db(-11.0, 9.0) == pytest.approx(20.0)


@pytest.mark.parametrize("errors", [[0.4, -1.7, 1.1], [1.1, 0.4, -1.7], [-1.7, 1.1, 0.4]])
def test_worst_error_in_any_order(errors):
    assert worst_error_db(errors) == pytest.approx(1.7)


def test_target_transfer():
    # 20 mW is 1 V rms across 50 ohm, so with k_tap 0.1 the difference is 0.2 V
    twenty_mw = 10 * math.log10(20)
    assert tgt_volts(twenty_mw, 0.1) == pytest.approx(0.9 + 0.2)
    assert tgt_volts(twenty_mw, 0.1, tgtref=0.8, r=50) == pytest.approx(1.0)
    assert tgt_volts(twenty_mw + 6.0206, 0.1) == pytest.approx(0.9 + 0.4, abs=1e-5)
    assert tgt_volts(10.0, 0.1) == pytest.approx(0.9 + 0.2 / math.sqrt(2))
    for target in (3.0, 7.5, 9.0):
        assert target_dbm(tgt_volts(target, 0.07), 0.07) == pytest.approx(target, abs=1e-12)
    assert target_dbm(1.1, 0.1) == pytest.approx(twenty_mw)


def test_missing_or_bad_values():
    with pytest.raises(MeasurementError, match="missing"):
        error_db(None, 8.0)
    with pytest.raises(MeasurementError, match="nan"):
        error_db(math.nan, 8.0)
    with pytest.raises(MeasurementError, match="no trim errors"):
        worst_error_db([])
    with pytest.raises(MeasurementError, match="trim error 1"):
        worst_error_db([0.5, math.nan])
    with pytest.raises(MeasurementError, match="not above TGTREF"):
        target_dbm(0.85, 0.1)
    with pytest.raises(MeasurementError, match="k_tap"):
        tgt_volts(9.0, 0.0)
    with pytest.raises(MeasurementError, match="not a number"):
        tgt_volts("high", 0.1)


def test_largest_step_known_answer():
    # equal segments in the linear range: 20 log((n + 1) / n) between codes n - 1 and n
    levels = {code: 10 + 20 * math.log10((code + 1) / 16) for code in range(7, 16)}
    step, lower = largest_step_db(levels)
    assert lower == 8
    assert step == pytest.approx(20 * math.log10(10 / 9), abs=1e-9)
    assert largest_step_db(levels, span_db=3)[1] == 11


def test_largest_step_in_either_order_and_sign():
    levels = {7: 4.0, 8: 5.5, 9: 6.0, 10: 7.1}
    assert largest_step_db(levels) == (pytest.approx(1.5), 7)
    reordered = dict(reversed(list(levels.items())))
    assert largest_step_db(reordered) == (pytest.approx(1.5), 7)
    levels[9] = 7.6
    assert largest_step_db(levels) == (pytest.approx(2.1), 8)
    # a code that gives less than the one below counts by magnitude
    assert largest_step_db({7: 5.0, 8: 3.0, 9: 4.0}) == (pytest.approx(-2.0), 7)


def test_largest_step_rejects_bad_levels():
    with pytest.raises(MeasurementError):
        largest_step_db({})
    with pytest.raises(MeasurementError, match="contiguous"):
        largest_step_db({7: 1.0, 9: 2.0})
    with pytest.raises(MeasurementError):
        largest_step_db({7: 1.0, 8: float("nan")})
    with pytest.raises(MeasurementError, match="within"):
        largest_step_db({7: -20.0, 8: 10.0})


def test_trip_offset_raises_tgt_and_round_trips():
    # the offset moves the trip above the square-law power: 1.4 dB more is 10^0.07 in volts
    plain = tgt_volts(5.0, 0.3265)
    raised = tgt_volts(5.0, 0.3265, offset_db=1.4)
    assert (raised - 0.9) / (plain - 0.9) == pytest.approx(10 ** 0.07, rel=1e-12)
    assert target_dbm(raised, 0.3265, offset_db=1.4) == pytest.approx(5.0, abs=1e-12)
    assert target_dbm(raised, 0.3265) == pytest.approx(6.4, abs=1e-12)
    lowered = tgt_volts(5.0, 0.3265, offset_db=-1.4)
    assert lowered < plain < raised


def test_trip_offset_must_be_finite():
    with pytest.raises(MeasurementError):
        tgt_volts(5.0, 0.3265, offset_db=float("nan"))
    with pytest.raises(MeasurementError):
        target_dbm(1.2, 0.3265, offset_db=float("inf"))
