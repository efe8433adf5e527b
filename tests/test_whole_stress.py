import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import whole  # noqa: E402
import whole_stress  # noqa: E402
from spice_run import BenchError  # noqa: E402
from squall_meas import Device, MeasurementError, MissingVectorError, Plot, peaks  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
ONE_OF_EACH = {
    "xdut.xdrv.xm1": 0.9,
    "xdut.xpa.xsw16.xm5": 1.6,
    "xdut.xpa.xcore.x3": 1.1,
    "xdut.xbias.xm7": 0.8,
    "xdut.xdet.xmd1": 0.7,
    "xdut.xcmp.xm12": 1.8,
    "xdut.xbuf_en3.x0": 1.8,
    "xdut.xbuf_clk.x2": 1.8,
    "xdut.xbuf_cmp.x0": 1.8,
}


def both_orders(peaks_by_device):
    return [dict(peaks_by_device), dict(reversed(list(peaks_by_device.items())))]


def test_blocks_by_path():
    assert whole_stress.block_of("xdut.xpa.xsw3.xm6") == "seg_sw"
    assert whole_stress.block_of("XDUT.XPA.XCORE.X95") == "pa_core"
    assert whole_stress.block_of("xdut.xbuf_en12.x5") == "buf_en"
    with pytest.raises(MeasurementError, match="no known block"):
        whole_stress.block_of("xdut.xout.xm1")


def test_worst_of_each_block_in_either_order():
    values = dict(ONE_OF_EACH, **{"xdut.xpa.xsw1.xm5": 1.45, "xdut.xpa.xsw9.xm6": 1.7})
    for order in both_orders(values):
        worst = whole_stress.worst_by_block(order)
        assert worst["seg_sw"] == ("xdut.xpa.xsw9.xm6", 1.7)
        assert worst["drv"] == ("xdut.xdrv.xm1", 0.9)
        assert len(worst) == len(whole_stress.BLOCKS)


def test_a_block_without_devices_fails():
    values = {path: value for path, value in ONE_OF_EACH.items() if "xdet" not in path}
    with pytest.raises(MeasurementError, match="det"):
        whole_stress.worst_by_block(values)
    with pytest.raises(MeasurementError, match="no known block"):
        whole_stress.worst_by_block(dict(ONE_OF_EACH, **{"xdut.xmystery.xm1": 0.5}))


def test_rf_path_apart_from_rail_devices_in_either_order():
    for order in both_orders(ONE_OF_EACH):
        rf, rail = whole_stress.worst_apart(order)
        assert rf == ("xdut.xpa.xsw16.xm5", 1.6)
        assert rail[1] == 1.8
    with pytest.raises(MeasurementError):
        whole_stress.worst_apart({"xdut.xdrv.xm1": 0.9})


def test_node_saves_skip_ground_and_repeat_none():
    devices = [Device("xdut.xa.xm1", "sky130_fd_pr__nfet_01v8", "xdut.xa.d", "in", "0", "0"),
               Device("xdut.xa.xm2", "sky130_fd_pr__nfet_01v8", "out", "in", "xdut.xa.d", "0")]
    assert whole_stress.node_saves(devices) == ["v(in)", "v(out)", "v(xdut.xa.d)"]


def test_saves_go_on_the_one_save_line():
    deck = "title\n.control\nsave v(rfout) v(tgt)\ntran 1p 1n\n.endc\n.end\n"
    result = whole_stress.with_saves(deck, ["v(tgt)", "v(xdut.enb0)"])
    assert "save v(rfout) v(tgt) v(xdut.enb0)\n" in result
    with pytest.raises(BenchError, match="0 save lines"):
        whole_stress.with_saves(deck.replace("save", "* kept"), ["v(a)"])
    with pytest.raises(BenchError, match="2 save lines"):
        whole_stress.with_saves(deck.replace("tran", "save v(b)\ntran"), ["v(a)"])


def test_devices_of_a_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    deck = ("* deck\nxdut in out cell\n.subckt cell a b\n"
            "xm1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
            "xm2 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends cell\n.end\n")
    devices = whole_stress.deck_devices(tmp_path, deck)
    assert [device.path for device in devices] == ["xdut.xm1"]
    with pytest.raises(MeasurementError, match="no thin-oxide"):
        whole_stress.deck_devices(tmp_path, deck.replace("_01v8 ", "_g5v0d10v5 "))


def test_window_runs_from_reset_release_to_the_settle_window_after_done():
    # done + SETTLE falls on a sample of this grid
    done = 653e-9
    t = np.arange(0.0, done + whole.SETTLE + 50e-9, 1e-9)
    device = Device("xdut.xdrv.xm1", "sky130_fd_pr__nfet_01v8", "x", "g", "0", "0")
    drain = np.full_like(t, 0.5)
    drain[np.searchsorted(t, 3e-9)] = 2.5  # before reset release
    drain[np.searchsorted(t, done + whole.SETTLE + 20e-9)] = 2.4  # after the settle window
    drain[np.searchsorted(t, 300e-9)] = 1.3
    vectors = {"v(x)": drain, "v(g)": np.zeros_like(t)}
    mask = whole_stress.search_window(t, done)
    assert t[mask][0] == pytest.approx(whole.RESET_RELEASE)
    assert t[mask][-1] == pytest.approx(done + whole.SETTLE)
    assert peaks([device], vectors, mask).vds["xdut.xdrv.xm1"] == pytest.approx(1.3)


def test_window_past_the_run_or_before_reset_fails():
    t = np.arange(0.0, 651e-9 + whole.SETTLE - 20e-9, 1e-9)
    with pytest.raises(MeasurementError, match="before done plus"):
        whole_stress.search_window(t, 651e-9)
    with pytest.raises(MeasurementError, match="before reset"):
        whole_stress.search_window(t, 2e-9)


def test_longest_excursion_with_interpolated_crossings_in_either_order():
    t = np.arange(11) * 1e-12
    short = [0, 0, 3, 0, 0, 0, 0, 0, 0, 0, 0]
    long = [0, 0, 0, 0, 0, 0, 3, 3, 3, 0, 0]
    both = np.maximum(short, long)
    # 3 V peaks over a 2 V level: each crossing lies a third of a step in
    assert whole_stress.longest_above(t, short, 2.0) == pytest.approx(2 / 3 * 1e-12)
    assert whole_stress.longest_above(t, both, 2.0) == pytest.approx((2 + 2 / 3) * 1e-12)
    assert whole_stress.longest_above(t, both[::-1], 2.0) == pytest.approx((2 + 2 / 3) * 1e-12)
    assert whole_stress.longest_above(t, long, 3.0) == 0.0
    assert whole_stress.longest_above(t, np.full(11, 2.5), 2.0) == pytest.approx(10e-12)


def test_longest_excursion_of_garbled_input_fails():
    with pytest.raises(MeasurementError):
        whole_stress.longest_above(np.arange(5), np.arange(4), 1.0)


def search_plot(kick_at):
    """A search with RF swings, rail devices at VDD and one kick on the output buffer."""
    t = np.linspace(0.0, 800e-9, 80001)
    wave = np.sin(2 * np.pi * 2.4e9 * t)
    rail = np.full_like(t, 1.98 + 2e-6)
    kick = rail.copy()
    first = int(round(kick_at / 10e-12))
    kick[first:first + 3] = 2.08
    vectors = {"time": t, "v(rfd)": 0.6 + 0.5 * wave, "v(rfd2)": 0.6 + 0.3 * wave,
               "v(rfg)": np.full_like(t, 1.5), "v(rail)": rail, "v(kick)": kick}
    nodes = {"xdut.xpa.xsw16.xm5": "rfd", "xdut.xdrv.xm1": "rfd2", "xdut.xpa.xcore.x3": "rfd2",
             "xdut.xbuf_cmp.x0": "kick"}
    devices = []
    for path in ONE_OF_EACH:
        drain = nodes.get(path, "rail")
        gate = "rfg" if drain.startswith("rfd") else "0"
        devices.append(Device(path, NFET, drain, gate, "0", "0"))
    return devices, Plot(name="Transient Analysis", title="search", scale="time",
                         is_complex=False, vectors=vectors)


def test_search_stress_of_a_known_search():
    devices, plot = search_plot(400e-9)
    mask = whole_stress.search_window(plot["time"], 650e-9)
    result = whole_stress.search_stress(devices, plot, mask)
    assert result.rf["vds"] == ("xdut.xpa.xsw16.xm5", pytest.approx(1.1, abs=1e-3))
    assert result.rf["vgd"] == ("xdut.xpa.xsw16.xm5", pytest.approx(1.4, abs=1e-3))
    assert result.blocks["vgd"]["drv"] == ("xdut.xdrv.xm1", pytest.approx(1.2, abs=1e-3))
    assert result.rail["vds"] == ("xdut.xbuf_cmp.x0", pytest.approx(2.08))
    assert result.times["vds", "xdut.xbuf_cmp.x0"] == pytest.approx(400e-9)
    longest, kind, path = result.excursion
    assert (kind, path) == ("vds", "xdut.xbuf_cmp.x0")
    # three samples at 2.08 V, 10 ps apart, and 99 % of each ramp above 1.981 V
    assert longest == pytest.approx((20 + 2 * 9.9002) * 1e-12, abs=0.01e-12)


def test_kick_before_reset_release_is_left_out():
    devices, plot = search_plot(2e-9)
    mask = whole_stress.search_window(plot["time"], 650e-9)
    result = whole_stress.search_stress(devices, plot, mask)
    assert result.rail["vds"][1] == pytest.approx(1.98 + 2e-6)
    assert result.excursion == (0.0, "", "none")


def test_search_stress_missing_a_node_fails():
    devices, plot = search_plot(400e-9)
    del plot.vectors["v(kick)"]
    with pytest.raises(MissingVectorError):
        whole_stress.search_stress(devices, plot, whole_stress.search_window(plot["time"], 650e-9))
