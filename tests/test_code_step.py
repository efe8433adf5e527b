import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import code_step  # noqa: E402
from squall_meas import MeasurementError, MissingVectorError, Plot  # noqa: E402

F0 = 2.4e9
HOLD = 150e-9
BAND = 10 ** (0.2 / 20)


def settled_after(before, after, tau):
    distance = after * (BAND - 1) if before > after else after * (1 - 1 / BAND)
    return tau * math.log(abs(before - after) / distance)


def output_plot(levels, taus, hold=HOLD, step=10e-12):
    """Output whose amplitude moves exponentially to each code's level at each code edge."""
    t = np.arange(0.0, code_step.stop_time(hold) + step / 2, step)
    amplitude = np.full_like(t, levels[0])
    for (when, _), level, tau in zip(code_step.schedule(hold)[1:], levels[1:], taus):
        edge = when + 0.5 * code_step.EDGE
        after = t >= edge
        start = np.interp(edge, t, amplitude)
        amplitude[after] = level + (start - level) * np.exp(-(t[after] - edge) / tau)
    vectors = {"time": t, "v(rfout)": amplitude * np.sin(2 * np.pi * F0 * t)}
    return Plot(name="Transient Analysis", title="code_step", scale="time", is_complex=False,
                vectors=vectors)


def test_schedule_holds_each_code():
    changes = code_step.schedule(HOLD)
    assert [when for when, _ in changes] == pytest.approx([0, 80e-9, 230e-9, 380e-9])
    assert [code for _, code in changes] == [0, 8, 15, 7]
    assert code_step.stop_time(HOLD) == pytest.approx(530e-9)


def test_strobe_wait_follows_the_clocks_of_a_bit():
    # two clocks a bit strobe 60 ns after the code, three clocks 100 ns
    assert code_step.strobe_wait(10e-9 + 12 * 40e-9, 10e-9, 40e-9) == pytest.approx(60e-9)
    assert code_step.strobe_wait(10e-9 + 16 * 40e-9, 10e-9, 40e-9) == pytest.approx(100e-9)


def test_enable_sources():
    changes = code_step.schedule(100e-9)
    assert code_step.enable_source(0, changes) == "ven0 en0 0 pwl(0 {vdd})"
    assert code_step.enable_source(5, changes) == \
        "ven5 en5 0 pwl(0 0 8e-08 0 8.02e-08 {vdd})"
    assert code_step.enable_source(8, changes) == \
        "ven8 en8 0 pwl(0 0 8e-08 0 8.02e-08 {vdd} 2.8e-07 {vdd} 2.802e-07 0)"
    assert code_step.enable_source(12, changes) == \
        "ven12 en12 0 pwl(0 0 1.8e-07 0 1.802e-07 {vdd} 2.8e-07 {vdd} 2.802e-07 0)"


def test_known_settling_of_both_steps():
    plot = output_plot([0.1, 1.0, 1.5, 0.9], [10e-9, 5e-9, 12e-9])
    results = code_step.measure(plot, HOLD)
    assert results["0_8"].settle_time == pytest.approx(settled_after(0.1, 1.0, 10e-9), abs=0.2e-9)
    assert results["15_7"].settle_time == pytest.approx(settled_after(1.5, 0.9, 12e-9),
                                                        abs=0.2e-9)
    assert results["0_8"].strobe_error_db < 0 < results["15_7"].strobe_error_db


def test_steps_are_not_swapped():
    plot = output_plot([0.1, 1.0, 1.5, 0.9], [25e-9, 5e-9, 8e-9])
    results = code_step.measure(plot, HOLD)
    assert results["0_8"].settle_time > 2 * results["15_7"].settle_time


def test_code_15_must_settle_before_the_step_down():
    plot = output_plot([0.1, 1.0, 1.5, 0.9], [10e-9, 100e-9, 10e-9])
    with pytest.raises(MeasurementError, match="has not settled"):
        code_step.measure(plot, HOLD)


def test_missing_output_or_short_run_fails():
    plot = output_plot([0.1, 1.0, 1.5, 0.9], [10e-9, 5e-9, 20e-9])
    with pytest.raises(MissingVectorError):
        code_step.measure(Plot(name="Transient Analysis", title="", scale="time",
                               is_complex=False, vectors={"time": plot["time"]}), HOLD)
    keep = plot["time"] < code_step.stop_time(HOLD) - 50e-9
    short = Plot(name="Transient Analysis", title="", scale="time", is_complex=False,
                 vectors={name: vector[keep] for name, vector in plot.vectors.items()})
    with pytest.raises(MeasurementError, match="outside the data"):
        code_step.measure(short, HOLD)
