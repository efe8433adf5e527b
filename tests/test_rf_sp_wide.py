import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rf_sp_wide  # noqa: E402
from squall_meas import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def dip(f, centre, depth):
    return depth * np.exp(-((np.log10(f) - np.log10(centre)) / 0.1) ** 2)


def matched_attenuator(mu_values):
    # S11 = S22 = 0 and S21 = S12 = a give mu = 1 / |a|^2
    a = 1 / np.sqrt(mu_values)
    s = np.zeros((len(a), 2, 2), dtype=complex)
    s[:, 1, 0] = a
    s[:, 0, 1] = a
    return s


def test_turns_finds_both_dips_in_frequency_order():
    f = np.logspace(7, np.log10(60e9), 400)
    values = 1.3 - dip(f, 1e9, 0.1) - dip(f, 25e9, 0.25)
    found = rf_sp_wide.turns(f, values)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(1e9, rel=0.03)
    assert found[0][1] == pytest.approx(1.2, abs=1e-3)
    assert found[1][0] == pytest.approx(25e9, rel=0.03)
    assert found[1][1] == pytest.approx(1.05, abs=1e-3)


def test_turns_counts_a_flat_bottom_once():
    f = np.arange(1.0, 8.0)
    found = rf_sp_wide.turns(f, [3, 2, 1, 1, 1, 2, 3])
    assert found == [(3.0, 1.0)]
    assert rf_sp_wide.turns(f, [3, 2, 1, 1, 1, 1, 1]) == []


@pytest.mark.parametrize("deeper_first", [True, False])
def test_figures_pick_the_least_of_unequal_dips(deeper_first):
    f = np.logspace(7, np.log10(60e9), 400)
    low, high = (0.3, 0.1) if deeper_first else (0.1, 0.3)
    values = 1.4 - dip(f, 0.5e9, low) - dip(f, 30e9, high)
    result = rf_sp_wide.figures(f, matched_attenuator(values))
    assert result["mu_turns"] == 2
    assert result["mu_min"] == pytest.approx(1.1, abs=1e-3)
    assert result["mu_min_ghz"] == pytest.approx(0.5 if deeper_first else 30, rel=0.03)
    assert result["mu_min_at_edge"] == 0
    assert result["mu_turn1_ghz"] == pytest.approx(0.5, rel=0.03)
    assert result["mu_turn2"] == pytest.approx(1.4 - high, abs=1e-3)


def test_figures_flag_a_least_value_at_the_sweep_end():
    f = np.logspace(7, np.log10(60e9), 100)
    result = rf_sp_wide.figures(f, matched_attenuator(2.0 - np.log10(f) / 20))
    assert result["mu_min_at_edge"] == 1
    assert result["mu_min_ghz"] == pytest.approx(60, rel=1e-6)
    assert result["mu_turns"] == 0


def test_figures_refuse_nan_and_short_sweeps():
    f = np.logspace(7, 10, 20)
    values = np.full(20, 1.2)
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        rf_sp_wide.figures(f, matched_attenuator(values))
    with pytest.raises(MeasurementError):
        rf_sp_wide.turns([1.0, 2.0], [1.0, 0.5])
    with pytest.raises(MeasurementError):
        rf_sp_wide.turns([1.0, 3.0, 2.0], [1.0, 0.5, 1.0])


def test_wide_deck_moves_only_the_sweeps():
    text = (ROOT / "benches" / "rf_sp.sp").read_text()
    deck = rf_sp_wide.wide_deck(text, "/kit/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [".include /kit/header.spice", ".include /run/cells.spice"]
    assert deck.count(rf_sp_wide.SWEEP) == 2
    assert "100meg 20g" not in deck
    includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file()
                            for path in includes)
    others = [line for line in text.splitlines()
              if not line.startswith((".include", "ac "))]
    assert [line for line in lines[3:] if not line.startswith((".include", "ac "))] == others[1:]


def test_wide_deck_refuses_a_deck_without_both_sweeps():
    with pytest.raises(MeasurementError, match="1 AC sweeps"):
        rf_sp_wide.wide_deck((CASES / "rf_sp_one_sweep.sp").read_text(), "h", "n")
    with pytest.raises(MeasurementError, match="0 AC sweeps"):
        rf_sp_wide.wide_deck("", "h", "n")
