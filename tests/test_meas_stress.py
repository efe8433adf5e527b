import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import (Device, MeasurementError, MissingVectorError,  # noqa: E402
                         NetlistError, find_devices, peaks, read_plot)

CASES = Path(__file__).resolve().parent / "cases"
STRESS = CASES / "meas_stress"
MODELS = STRESS / "pdk"
OUTPUT = CASES / "meas_raw"

EXPECTED = [
    Device("xdut.x1.xm1", "sky130_fd_pr__nfet_01v8", "xdut.x1.mid", "in", "0", "0"),
    Device("xdut.x1.xm2", "sky130_fd_pr__nfet_01v8", "out", "vb", "xdut.x1.mid", "0"),
    Device("xdut.x2.xm1", "sky130_fd_pr__nfet_01v8", "xdut.x2.mid", "in", "0", "0"),
    Device("xdut.x2.xm2", "sky130_fd_pr__nfet_01v8", "out", "vb", "xdut.x2.mid", "0"),
    Device("xdut.xinv.x0", "sky130_fd_pr__nfet_01v8", "0", "en", "xdut.en_b", "0"),
]


@pytest.fixture(scope="module")
def stress_plot():
    # the stand-in kit devices in meas_stress/pdk are resistors, so ngspice runs
    # the case without the kit
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    OUTPUT.mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(STRESS / "run.sp")], cwd=OUTPUT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_plot(OUTPUT / "meas_stress.raw")


def test_devices_of_nested_netlist():
    assert find_devices(STRESS / "run.sp", model_root=MODELS) == EXPECTED


def test_model_root_from_environment(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MODELS))
    assert find_devices(STRESS / "run.sp") == EXPECTED
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError, match="PDK_ROOT is not set"):
        find_devices(STRESS / "run.sp")


def test_names_match_ngspice(stress_plot):
    for device in EXPECTED:
        for node in (device.d, device.g, device.s, device.b):
            assert node == "0" or f"v({node})" in stress_plot, (device.path, node)
    mask = np.ones(len(stress_plot["time"]), dtype=bool)
    result = peaks(EXPECTED, stress_plot, mask)
    drain = stress_plot.node("xdut.x1.mid")
    assert result.vds["xdut.x1.xm1"] == pytest.approx(np.max(np.abs(drain)))
    gate_drain = stress_plot.node("vb") - stress_plot.node("out")
    assert result.vgd["xdut.x2.xm2"] == pytest.approx(np.max(np.abs(gate_drain)))


def test_model_file_read_by_mistake():
    with pytest.raises(NetlistError, match="defined as a subcircuit"):
        find_devices(STRESS / "run.sp", model_root=CASES / "meas_elsewhere")


def test_mos_lines_and_globals():
    devices = find_devices(CASES / "meas_stress_mos.sp", model_root=MODELS)
    assert devices == [
        Device("xdut.m1", "sky130_fd_pr__nfet_01v8", "out", "in", "xdut.n1", "0"),
        Device("m9", "sky130_fd_pr__nfet_01v8", "out", "in", "0", "0"),
    ]
    both = find_devices(CASES / "meas_stress_mos.sp", model_root=MODELS,
                        device=("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5"))
    assert [device.path for device in both] == ["xdut.m1", "xdut.m2", "m9"]
    assert both[1] == Device("xdut.m2", "sky130_fd_pr__nfet_g5v0d10v5", "xdut.n1", "vglob",
                             "0", "0")


@pytest.mark.parametrize("case, message", [
    ("meas_stress_bad_line.sp", "unparsable line"),
    ("meas_stress_bad_quote.sp", "unbalanced"),
    ("meas_stress_bad_undefined.sp", "missing_cell .* not defined"),
    ("meas_stress_bad_ends.sp", "no .ends"),
    ("meas_stress_bad_ports.sp", "3 nodes and core has 2 ports"),
    ("meas_stress_not_there.sp", "cannot read"),
])
def test_bad_netlists(case, message):
    with pytest.raises(NetlistError, match=message):
        find_devices(CASES / case, model_root=MODELS)


def two_devices():
    first = Device("xa.xm1", "sky130_fd_pr__nfet_01v8", "da", "g", "0", "0")
    second = Device("xb.xm1", "sky130_fd_pr__nfet_01v8", "db", "g", "sb", "0")
    return first, second


def synthetic_vectors():
    # the grid holds the sine's crests, so the peaks below are exact
    t = np.linspace(0, 1, 121)
    wave = np.sin(2 * np.pi * 3 * t)
    return t, {
        "time": t,
        "v(g)": 0.9 + 0.5 * wave,
        "v(da)": 0.8 - 0.8 * wave,
        "v(db)": 1.8 + 0.1 * wave,
        "v(sb)": np.full(len(t), 0.1),
    }


@pytest.mark.parametrize("order", [1, -1])
def test_peaks_pick_the_worst_in_either_order(order):
    # xa: vds 1.6, vgd +1.4 and -1.2; xb: vds 1.8, vgd -1.3
    t, vectors = synthetic_vectors()
    devices = list(two_devices())[::order]
    result = peaks(devices, vectors, t >= 0)
    assert result.vds == {"xa.xm1": pytest.approx(1.6), "xb.xm1": pytest.approx(1.8)}
    assert result.vgd == {"xa.xm1": pytest.approx(1.4), "xb.xm1": pytest.approx(1.3)}
    assert result.worst_vds == ("xb.xm1", pytest.approx(1.8))
    assert result.worst_vgd == ("xa.xm1", pytest.approx(1.4))


def test_negative_vgd_counts_by_magnitude():
    t = np.linspace(0, 1, 11)
    vectors = {"v(g)": np.zeros(11), "v(d1)": np.full(11, 1.2), "v(d2)": np.full(11, 0.3),
               "v(g2)": np.full(11, 1.0)}
    below = Device("xn.xm1", "sky130_fd_pr__nfet_01v8", "d1", "g", "0", "0")
    above = Device("xp.xm1", "sky130_fd_pr__nfet_01v8", "d2", "g2", "0", "0")
    for devices in ([below, above], [above, below]):
        result = peaks(devices, vectors, t >= 0)
        assert result.vgd == {"xn.xm1": pytest.approx(1.2), "xp.xm1": pytest.approx(0.7)}
        assert result.worst_vgd == ("xn.xm1", pytest.approx(1.2))
        assert result.worst_vds == ("xn.xm1", pytest.approx(1.2))


def test_mask_limits_the_window():
    t = np.linspace(0, 1, 11)
    drain = np.where(t > 0.55, 3.0, 1.0)
    vectors = {"v(d)": drain, "v(g)": np.zeros(11)}
    device = Device("xm1", "sky130_fd_pr__nfet_01v8", "d", "g", "0", "0")
    assert peaks([device], vectors, t < 0.5).vds["xm1"] == pytest.approx(1.0)
    assert peaks([device], vectors, t > 0.5).vds["xm1"] == pytest.approx(3.0)


def test_missing_node_and_empty_inputs():
    t, vectors = synthetic_vectors()
    first, second = two_devices()
    del vectors["v(sb)"]
    with pytest.raises(MissingVectorError, match=r"node sb of xb.xm1 \(v\(sb\)\)"):
        peaks([first, second], vectors, t >= 0)
    with pytest.raises(MeasurementError, match="no devices"):
        peaks([], vectors, t >= 0)
    with pytest.raises(MeasurementError, match="selects no samples"):
        peaks([first], vectors, t > 2)
    with pytest.raises(MeasurementError, match="samples and the mask"):
        peaks([first], vectors, np.ones(5, dtype=bool))
