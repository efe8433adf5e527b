import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import abs_max  # noqa: E402
from squall_meas import Device, MeasurementError, MissingVectorError, Plot  # noqa: E402

F0 = 2.4e9
NFET = "sky130_fd_pr__nfet_01v8"
DEVICES = [Device("xdut.xpa.xsw16.xm5", NFET, "rfd", "rfg", "0", "0"),
           Device("xdut.xbuf_en0.x0", NFET, "xdut.enb0", "0", "0", "0")]


def test_envelope_steps_by_one_db_from_the_first_level():
    points = abs_max.envelope()
    length = abs_max.CYCLES / F0
    assert points[1] == (pytest.approx(abs_max.START), pytest.approx(2 * math.sqrt(
        2 * 50 * 10 ** ((abs_max.FIRST_DBM - 30) / 10))))
    assert points[3][0] == pytest.approx(abs_max.START + length)
    assert points[3][1] / points[1][1] == pytest.approx(10 ** (1 / 20))
    assert len(points) == 1 + 2 * abs_max.STEPS
    assert abs_max.levels()[-1] == abs_max.FIRST_DBM + abs_max.STEPS - 1


def test_deck_takes_the_grid_and_saves_only_what_is_asked(tmp_path):
    text = abs_max.deck("/h.spice", "/n.spice", tmp_path / "in.spice", ["v(src)", "v(rfd)"])
    assert f".include {tmp_path / 'in.spice'}" in text
    assert "pa_comp_input.spice" not in text
    assert "save v(src) v(rfd)\n" in text
    stop = abs_max.START + abs_max.STEPS * abs_max.CYCLES / F0
    assert f"tran 10p {stop:.6g} " in text


def step(level, vds, vgd, drift=0.0):
    return abs_max.Step(level, level, vds, vgd, drift, 0.0, 0.0)


def rf(value):
    return {"xdut.xpa.xsw16.xm5": value, "xdut.xdrv.xm1": value - 0.3, "xdut.xbuf_en0.x0": 1.99}


def test_first_step_over_the_limit_in_either_kind():
    steps = [step(-12, rf(1.2), rf(1.5)), step(-11, rf(1.3), rf(1.99)), step(-10, rf(2.1), rf(2.2))]
    assert abs_max.first_over(steps) == (1, "vgd", "xdut.xpa.xsw16.xm5", 1.99)
    swapped = [step(s.level_dbm, s.vgd, s.vds) for s in steps]
    assert abs_max.first_over(swapped) == (1, "vds", "xdut.xpa.xsw16.xm5", 1.99)
    index, found = abs_max.abs_max_index(steps)
    assert index == 0 and found[0] == 1


def test_rail_devices_at_the_supply_do_not_set_the_figure():
    steps = [step(-12, rf(1.2), rf(1.5)), step(-11, rf(1.9), rf(1.97)), step(-10, rf(2.0), rf(2.2))]
    assert abs_max.abs_max_index(steps)[0] == 1


def test_grid_that_misses_the_limit_or_starts_over_it_fails():
    with pytest.raises(MeasurementError, match="reach higher"):
        abs_max.abs_max_index([step(-12, rf(1.2), rf(1.5)), step(-11, rf(1.3), rf(1.6))])
    with pytest.raises(MeasurementError, match="start lower"):
        abs_max.abs_max_index([step(-12, rf(2.0), rf(1.5)), step(-11, rf(2.1), rf(1.6))])


def test_unsettled_step_fails():
    steps = [step(-12, rf(1.2), rf(1.5)), step(-11, rf(1.3), rf(1.6), drift=0.02),
             step(-10, rf(2.1), rf(2.2))]
    with pytest.raises(MeasurementError, match="moves 20.0 mV"):
        abs_max.abs_max_index(steps)


def grid_plot(source_scale=1.0, stop=None, dt=5e-12):
    """Stepped source and an RF device whose peak Vds is 0.2 V times the step number."""
    if stop is None:
        stop = abs_max.START + abs_max.STEPS * abs_max.CYCLES / F0
    t = np.linspace(0.0, stop, round(stop / dt) + 1)
    corners = np.array(abs_max.envelope())
    wave = np.sin(2 * np.pi * F0 * t)
    index = np.clip(((t - abs_max.START) * F0 // abs_max.CYCLES).astype(int), 0,
                    abs_max.STEPS - 1)
    vectors = {"time": t,
               "v(src)": source_scale * np.interp(t, corners[:, 0], corners[:, 1]) * wave,
               "v(rfd)": 0.1 * (index + 1) * (1 + wave),
               "v(rfg)": np.full_like(t, 0.3)}
    for k in range(16):
        vectors[f"v(xdut.enb{k})"] = np.full_like(t, 1.98)
    vectors["v(xdut.enb0)"] = 1.98 + 2e-5 * wave
    return Plot(name="Transient Analysis", title="grid", scale="time", is_complex=False,
                vectors=vectors)


def test_steps_of_a_known_grid():
    steps = abs_max.step_stress(DEVICES, grid_plot())
    assert [s.level_dbm for s in steps] == abs_max.levels()
    assert steps[0].pin_dbm == pytest.approx(abs_max.FIRST_DBM, abs=0.02)
    assert steps[4].vds["xdut.xpa.xsw16.xm5"] == pytest.approx(1.0, abs=2e-3)
    assert steps[4].vgd["xdut.xpa.xsw16.xm5"] == pytest.approx(0.7, abs=2e-3)
    assert steps[4].ripple_v == pytest.approx(4e-5, rel=0.01)
    assert max(s.drift_v for s in steps) < 1e-3
    index, found = abs_max.abs_max_index(steps)
    assert steps[index].level_dbm == abs_max.FIRST_DBM + 8
    assert found[1:3] == ("vds", "xdut.xpa.xsw16.xm5")


def test_garbled_runs_fail():
    with pytest.raises(MeasurementError, match="makes"):
        abs_max.step_stress(DEVICES, grid_plot(source_scale=2.0))
    with pytest.raises(MeasurementError, match="before the last step"):
        abs_max.step_stress(DEVICES, grid_plot(stop=200e-9))
    plot = grid_plot()
    del plot.vectors["v(xdut.enb7)"]
    with pytest.raises(MissingVectorError):
        abs_max.step_stress(DEVICES, plot)
