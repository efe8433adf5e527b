import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pa_comp  # noqa: E402
from squall_meas import MeasurementError  # noqa: E402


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
