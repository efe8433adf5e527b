import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pa_comp  # noqa: E402
from squall_meas import MeasurementError, find_devices  # noqa: E402


def test_worst_within_keeps_the_rf_path_in_either_order():
    peaks = {"xdut.xbuf_en3.x0": 1.8, "xdut.xpa.xcore.xm1": 1.42, "xdut.xdrv.xm1": 1.55,
             "xdut.xcmp.xm12": 1.8}
    assert pa_comp.worst_within(peaks) == ("xdut.xdrv.xm1", 1.55)
    reordered = dict(reversed(list(peaks.items())))
    assert pa_comp.worst_within(reordered) == ("xdut.xdrv.xm1", 1.55)
    peaks["xdut.xpa.xcore.xm1"] = 1.61
    assert pa_comp.worst_within(peaks) == ("xdut.xpa.xcore.xm1", 1.61)


def test_worst_within_fails_without_rf_devices():
    with pytest.raises(MeasurementError, match="no device"):
        pa_comp.worst_within({"xdut.xbuf_en0.x0": 1.8})
    with pytest.raises(MeasurementError):
        pa_comp.worst_within({})


def test_stress_covers_the_low_vt_pass(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* lvt case\n"
                    "xdut in out bias cell\n"
                    ".subckt cell a b c\n"
                    "xm1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                    "xm6 c a b 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35\n"
                    "xm7 b c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n"
                    ".ends cell\n.end\n")
    paths = sorted(device.path for device in find_devices(deck, pa_comp.THIN_NFETS))
    assert paths == ["xdut.xm1", "xdut.xm6"]
