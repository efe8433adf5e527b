import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "design")]

import current_density as bench  # noqa: E402
import lines  # noqa: E402
from squall_meas import MeasurementError  # noqa: E402

GEOMETRY = lines.read_geometry()


class FakePlot(dict):
    scale = "time"


def plot_with(currents, settle=1.0):
    """Every section at 1 uA dc, with the given sections at their own (dc, peak) in A."""
    t = np.linspace(0, len(bench.LEVELS_DBM) * bench.HOLD, 40001)
    plot = FakePlot(time=t)
    for instance, _ in bench.sections():
        dc, peak = currents.get(instance, (1e-6, 0.0))
        # a level that ramps up only in the last windows of each hold when settle differs from 1
        late = np.where((t % bench.HOLD) > bench.HOLD - bench.WINDOW, settle, 1.0)
        plot[f"i(l.{bench.PA_PATH}.{instance}.l1)"] = late * (
            dc + peak * np.sin(2 * math.pi * bench.F0 * t))
    return plot


def test_every_section_is_judged():
    instances = {instance for instance, _ in bench.conductors(GEOMETRY)}
    assert instances == {instance for instance, _ in bench.sections()}
    assert len(bench.sections()) == 3 + 3 + 2 + 14 + 14 + 15 + 3 * 16


def test_worst_conductor_and_ratio_of_a_known_current():
    # 5 mA dc in one source path: its four via4 cuts hold 4 x 2.49 mA
    cuts = GEOMETRY["source_via4_columns"] * GEOMETRY["source_via4_rows"]
    figures = bench.measure(plot_with({"xst5": (5e-3, 0.0)}), GEOMETRY)
    for dbm in bench.LEVELS_DBM:
        name, value = figures[dbm]
        assert name.startswith("xst5.")
        candidates = [5 / (cuts * 2.49), 5 / (GEOMETRY["source_strap_width"] * 2.8),
                      5 / (GEOMETRY["source_diffusions"]
                           * GEOMETRY["source_via1_per_diffusion"] * 0.29)]
        candidates += [5 / (GEOMETRY[f"source_via{level}_columns"]
                            * GEOMETRY[f"source_via{level}_rows"] * 0.48) for level in (2, 3)]
        assert value == pytest.approx(max(candidates), rel=1e-3)


def test_worst_in_both_orders_of_the_sections():
    low, high = bench.measure(plot_with({"xrd3": (20e-3, 0.0), "xrd12": (30e-3, 0.0)}),
                              GEOMETRY), \
        bench.measure(plot_with({"xrd3": (30e-3, 0.0), "xrd12": (20e-3, 0.0)}), GEOMETRY)
    assert low[bench.LEVELS_DBM[0]][0].startswith("xrd12.")
    assert high[bench.LEVELS_DBM[0]][0].startswith("xrd3.")
    assert low[bench.LEVELS_DBM[0]][1] == pytest.approx(high[bench.LEVELS_DBM[0]][1])


def test_rms_current_counts():
    # 40 mA peak and no dc in the gate connector: 28.3 mA rms against 20 um of met3
    _, value = bench.measure(plot_with({"xgc": (0.0, 40e-3)}), GEOMETRY)[bench.LEVELS_DBM[0]]
    assert value == pytest.approx(40e-3 / math.sqrt(2) * 1e3 / (GEOMETRY["gate_conn_width"] * 14.9),
                                  rel=1e-3)


def test_unsettled_current_fails():
    with pytest.raises(MeasurementError, match="moves"):
        bench.measure(plot_with({"xst5": (5e-3, 0.0)}, settle=1.2), GEOMETRY)


def test_missing_current_fails():
    plot = plot_with({})
    del plot[f"i(l.{bench.PA_PATH}.xdt7.l1)"]
    with pytest.raises(KeyError):
        bench.measure(plot, GEOMETRY)


def test_garbled_geometry_fails():
    broken = dict(GEOMETRY, source_via4_rows=0.3)
    with pytest.raises(MeasurementError):
        bench.conductors(broken)
    broken = dict(GEOMETRY)
    del broken["return_width"]
    with pytest.raises(KeyError):
        bench.conductors(broken)


def test_deck_drives_both_levels_and_saves_every_section():
    text = bench.deck("header.spice", "cells.spice")
    for instance, _ in bench.sections():
        assert f"i(l.{bench.PA_PATH}.{instance}.l1)" in text
    for dbm in bench.LEVELS_DBM:
        assert f"{bench.emf_peak(dbm):.6f}" in text
    assert "squall_analog" in text
