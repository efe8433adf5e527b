import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pa_comp_cw  # noqa: E402
from squall_meas import MeasurementError, MissingVectorError, Plot  # noqa: E402

F0 = 2.4e9
ROOT = Path(__file__).resolve().parents[1]


def run(pin, gain):
    return {"pin_dbm": pin, "pout_dbm": pin + gain}


def test_p1db_between_levels_in_either_order():
    # gain 20 dB small-signal, 0.5 dB down at -10, 1.5 dB down at -9 dBm in
    runs = {1: run(-35, 20.0), 26: run(-10, 19.5), 27: run(-9, 18.5), 28: run(-8, 17.0)}
    result, taken = pa_comp_cw.cw_compression(runs, 1)
    assert taken == 27
    assert result.p1db_in_dbm == pytest.approx(-9.5)
    assert result.p1db_out_dbm == pytest.approx(-9.5 + 19.0)
    reordered = dict(reversed(list(runs.items())))
    again, taken = pa_comp_cw.cw_compression(reordered, 1)
    assert taken == 27
    assert again.p1db_out_dbm == pytest.approx(result.p1db_out_dbm)


def test_levels_that_miss_the_1db_point_ask_for_another():
    early = {1: run(-35, 20.0), 26: run(-10, 18.8), 27: run(-9, 18.0), 28: run(-8, 17.0)}
    assert pa_comp_cw.cw_compression(early, 1) == (None, 25)
    late = {1: run(-35, 20.0), 26: run(-10, 19.9), 27: run(-9, 19.7), 28: run(-8, 19.4)}
    assert pa_comp_cw.cw_compression(late, 1) == (None, 29)


def cw_plot(drift_db=0.0, stop=60e-9, step=10e-12):
    """A settled CW run with a known drain efficiency and supply power."""
    t = np.arange(0.0, stop + step / 2, step)
    growth = 10 ** (drift_db / 20 * t / 20e-9)
    wave = np.sin(2 * np.pi * F0 * t)
    vectors = {
        "time": t,
        "v(src)": 0.2 * wave,
        "v(rfout)": 2.0 * growth * wave,
        "v(xdut.dout)": 1.6 + 1.2 * wave,
        # 20 mA DC into the feed, 30 mA peak out of it in phase with the drain
        "i(l.xdut.xpa.xdc.l1)": -0.02 + 0.03 * wave,
        "i(vdd)": np.full_like(t, -0.035),
        "v(xdut.xpa.p8)": np.full_like(t, 0.85),
        "v(xdut.vbpa)": np.full_like(t, 0.8),
    }
    return Plot(name="Transient Analysis", title="cw", scale="time", is_complex=False,
                vectors=vectors)


def test_cw_figures_known_answer():
    figures = pa_comp_cw.cw_figures(cw_plot(step=2e-12), 1.8)
    assert figures["pin_dbm"] == pytest.approx(10 * math.log10(0.2 ** 2 / 400 / 1e-3), abs=0.02)
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.0 ** 2 / 100 / 1e-3), abs=0.02)
    assert figures["de_pct"] == pytest.approx(100 * 0.5 * 1.2 * 0.03 / (1.6 * 0.02), rel=2e-3)
    assert figures["psupply_mw"] == pytest.approx(63.0)
    assert figures["gate8_dc_v"] == pytest.approx(0.85)


def test_cw_run_still_moving_fails():
    with pytest.raises(MeasurementError, match="moves"):
        pa_comp_cw.cw_figures(cw_plot(drift_db=0.08), 1.8)
    assert pa_comp_cw.cw_figures(cw_plot(drift_db=0.03), 1.8)["drift_db"] < 0.05


def test_cw_run_missing_a_vector_fails():
    plot = cw_plot()
    del plot.vectors["i(vdd)"]
    with pytest.raises(MissingVectorError):
        pa_comp_cw.cw_figures(plot, 1.8)


def test_cw_deck_holds_the_input():
    deck = pa_comp_cw.cw_deck("/h/header.spice", "/h/cells.spice", -9).splitlines()
    assert deck[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {ROOT / 'design' / 'lines.spice'}" in deck
    assert not any("pa_comp_input" in line for line in deck)
    assert "venv env 0 2.244037e-01" in deck
    assert sum(line.startswith("tran ") for line in deck) == 1
    assert deck[[line.startswith("tran ") for line in deck].index(True) - 1].startswith("save ")
