import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pa_comp  # noqa: E402
import r1_seg_sw  # noqa: E402
import stepped_input as plan  # noqa: E402
from squall_meas import (Device, MeasurementError, NetlistError, Plot,  # noqa: E402
                         compression_point)

F0 = r1_seg_sw.F0
PORTS = [f"G{k}" for k in range(1, 17)] + [f"D{k}" for k in range(1, 17)] + ["VCAS", "VSS"]


def sine(t, dc, amplitude):
    return dc + amplitude * np.sin(2 * math.pi * F0 * t)


def test_gate_figures_of_a_known_pair():
    t = np.arange(0, 300e-9, 5e-12)
    result = r1_seg_sw.gate_figures(t, sine(t, 0.3, 0.5), sine(t, 0.7, 0.4))
    assert result["ratio"] == pytest.approx(0.8, rel=1e-3)
    assert result["tap_amp_v"] == pytest.approx(0.5, rel=1e-3)
    assert result["gate_dc_v"] == pytest.approx(0.7, abs=1e-4)
    assert result["gate_drift_mv"] == pytest.approx(0, abs=0.01)


def test_gate_figures_show_clipping_and_the_sign_of_drift():
    t = np.arange(0, 300e-9, 5e-12)
    clean = r1_seg_sw.gate_figures(t, sine(t, 0.3, 0.5), sine(t, 0.7, 0.4))
    clipped = r1_seg_sw.gate_figures(t, sine(t, 0.3, 0.5), np.minimum(sine(t, 0.7, 0.4), 0.9))
    assert clipped["ratio"] < 0.95 * clean["ratio"]
    assert clipped["gate_dc_v"] < 0.7
    rising = r1_seg_sw.gate_figures(t, sine(t, 0.3, 0.5), sine(t, 0.7, 0.4) + 0.05 * t / 300e-9)
    assert rising["gate_drift_mv"] == pytest.approx(50 * 100 / 300, rel=0.02)
    falling = r1_seg_sw.gate_figures(t, sine(t, 0.3, 0.5), sine(t, 0.7, 0.4) - 0.05 * t / 300e-9)
    assert falling["gate_drift_mv"] == pytest.approx(-rising["gate_drift_mv"], rel=1e-6)


def test_gate_figures_refuse_a_tap_without_swing():
    t = np.arange(0, 300e-9, 5e-12)
    with pytest.raises(MeasurementError, match="no swing"):
        r1_seg_sw.gate_figures(t, np.full(len(t), 0.3), sine(t, 0.7, 0.4))


def test_core_instance_connects_only_the_first_gate():
    line = r1_seg_sw.core_instance(PORTS)
    nodes = line.split()[1:-1]
    assert line.split()[-1] == "pa_core"
    assert nodes[0] == "gate" and nodes[1:16] == ["0"] * 15
    assert nodes[16:33] == ["vdd"] * 17 and nodes[33] == "0"
    swapped = r1_seg_sw.core_instance(["VSS", "VCAS"] + PORTS[:32]).split()[1:-1]
    assert swapped[:3] == ["0", "vdd", "gate"]


def test_core_instance_refuses_unknown_or_missing_ports():
    with pytest.raises(NetlistError, match="VBIAS"):
        r1_seg_sw.core_instance(PORTS + ["VBIAS"])
    with pytest.raises(NetlistError, match="G1"):
        r1_seg_sw.core_instance(PORTS[1:])


def test_series_switch_is_found_from_either_end():
    other = Device("xsw.xm6", "nfet", "vbpa", "xsw.eni", "xsw.b", "0")
    forward = Device("xsw.xm5", "nfet", "in", "xsw.gs", "xsw.a", "0")
    backward = Device("xsw.xm5", "nfet", "xsw.a", "xsw.gs", "in", "0")
    assert r1_seg_sw.series_switch([other, forward]) == forward
    assert r1_seg_sw.series_switch([backward, other]) == backward
    with pytest.raises(NetlistError):
        r1_seg_sw.series_switch([other])
    with pytest.raises(NetlistError):
        r1_seg_sw.series_switch([forward, backward])
    outside = Device("xbuf.x0", "nfet", "in", "a", "0", "0")
    with pytest.raises(NetlistError):
        r1_seg_sw.series_switch([outside, other])


def stepped_plot(tap_for_step):
    # the pa_comp staircase through a Rapp-like amplifier; the tap's swing differs at every step
    # a few samples past the last step, so its window lies wholly inside the data
    stop = plan.START + plan.STEPS * plan.CYCLES / F0 + 5e-12
    t = np.linspace(0, stop, int(round(stop / 2.5e-12)) + 1)
    src = np.zeros(len(t))
    out = np.zeros(len(t))
    tap = np.full(len(t), 0.3)
    pin, pout = [], []
    for k, (start, _, stop) in enumerate(pa_comp.step_windows()):
        inside = (t >= start) & (t < stop)
        emf = 2 * math.sqrt(2 * 50 * 10 ** ((plan.FIRST_DBM + k - 30) / 10))
        level = plan.FIRST_DBM + k + 20
        level -= 5 * math.log10(1 + (10 ** ((level - 10) / 10)) ** 2)
        amplitude = math.sqrt(2 * 50 * 10 ** ((level - 30) / 10))
        src[inside] = emf * np.sin(2 * math.pi * F0 * t[inside])
        out[inside] = amplitude * np.sin(2 * math.pi * F0 * t[inside])
        tap[inside] += tap_for_step(k) * np.sin(2 * math.pi * F0 * t[inside])
        pin.append(plan.FIRST_DBM + k)
        pout.append(level)
    vectors = {"time": t, "v(src)": src, "v(rfout)": out, "v(xdut.xpa.g8)": tap,
               "v(xdut.vbfeed)": np.full(len(t), 0.31)}
    return Plot("tran", "test", "time", False, vectors), compression_point(pin, pout)


@pytest.mark.parametrize("tap_for_step", [lambda k: 0.01 * (k + 1), lambda k: 0.5 - 0.01 * k])
def test_tap_swing_reads_the_step_at_p1db(tap_for_step):
    plot, expected = stepped_plot(tap_for_step)
    result = r1_seg_sw.tap_swing(plot)
    assert result["p1db_dbm"] == pytest.approx(expected.p1db_out_dbm, abs=0.02)
    assert result["tap_amp_v"] == pytest.approx(tap_for_step(expected.index), rel=1e-3)
    assert result["tap_dc_v"] == pytest.approx(0.3, abs=1e-4)
    assert result["vbfeed_v"] == pytest.approx(0.31, abs=1e-6)


def test_tap_swing_fails_without_the_tap():
    plot, _ = stepped_plot(lambda k: 0.1)
    del plot.vectors["v(xdut.xpa.g8)"]
    with pytest.raises(MeasurementError, match="g8"):
        r1_seg_sw.tap_swing(plot)
