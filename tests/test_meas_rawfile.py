import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from squall_meas import MissingVectorError, RawFileError, read_plot, read_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
OUTPUT = CASES / "meas_raw"


def run_deck(name):
    # the raw files are written by ngspice into tests/cases/meas_raw, which git ignores
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    OUTPUT.mkdir(exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=OUTPUT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return OUTPUT


@pytest.fixture(scope="module")
def naming():
    return run_deck("meas_naming.sp")


def test_transient_names(naming):
    plot = read_plot(naming / "meas_naming_tran_binary.raw")
    assert plot.name == "Transient Analysis"
    assert plot.scale == "time"
    assert not plot.is_complex
    assert set(plot.vectors) == {
        "time", "v(in)", "v(out)", "v(vdd)", "v(xdut.x1.net1)",
        "i(vdd)", "i(vin)", "i(v.xdut.x1.vsense)"}


def test_transient_values(naming):
    plot = read_plot(naming / "meas_naming_tran_binary.raw")
    time = plot["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
    assert np.allclose(plot["v(vdd)"], 1.8)
    expected = 0.5 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert np.allclose(plot["v(in)"], expected, atol=1e-9)
    # vdd sources 1.8 V into rsrc, which ends in v(out)
    current = (plot["v(out)"] - 1.8) / 1e3
    assert np.allclose(plot["I(VDD)"], current, rtol=1e-6, atol=1e-12)


def test_ascii_matches_binary(naming):
    for analysis in ("tran", "ac"):
        binary = read_plot(naming / f"meas_naming_{analysis}_binary.raw")
        ascii_plot = read_plot(naming / f"meas_naming_{analysis}_ascii.raw")
        assert binary.vectors.keys() == ascii_plot.vectors.keys()
        for name, values in binary.vectors.items():
            assert np.allclose(ascii_plot[name], values, rtol=1e-12, atol=1e-18), name


def test_ac_complex_values(naming):
    for kind in ("binary", "ascii"):
        plot = read_plot(naming / f"meas_naming_ac_{kind}.raw")
        assert plot.name == "AC Analysis"
        assert plot.scale == "frequency"
        assert plot.is_complex
        frequency = plot["frequency"].real
        assert np.allclose(frequency, [1e8, 2e8, 3e8])
        # in to xdut.x1.net1: 1k into 1p parallel with two 1k to AC ground, so
        # the sign of the imaginary part shows a lag
        omega = 2 * np.pi * frequency
        shunt = 1 / (2 / 1e3 + 1j * omega * 1e-12)
        expected = shunt / (1e3 + shunt)
        assert np.allclose(plot.node("xdut.x1.net1"), expected, rtol=1e-9)
        assert np.all(plot.node("xdut.x1.net1").imag < 0)


def test_two_plots_in_one_file(naming):
    plots = read_raw(naming / "meas_naming_two_plots.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.scale for plot in plots] == ["time", "frequency"]
    assert "v(tran1.v(out))" in plots[0]
    assert plots[1]["v(ac1.v(out))"].dtype == complex
    assert read_plot(naming / "meas_naming_two_plots.raw", "ac").name == "AC Analysis"
    with pytest.raises(RawFileError, match="2 plots"):
        read_plot(naming / "meas_naming_two_plots.raw")


def test_missing_vector(naming):
    plot = read_plot(naming / "meas_naming_tran_binary.raw")
    with pytest.raises(MissingVectorError, match=r"v\(xdut.x1.nope\)"):
        plot.node("xdut.x1.nope")


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file(naming, kind):
    data = (naming / f"meas_naming_tran_{kind}.raw").read_bytes()
    cut = OUTPUT / f"meas_truncated_{kind}.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_header(naming):
    data = (naming / "meas_naming_tran_binary.raw").read_bytes()
    cut = OUTPUT / "meas_truncated_header.raw"
    cut.write_bytes(data[:data.index(b"Variables:") + 20])
    with pytest.raises(RawFileError, match="garbled|truncated"):
        read_raw(cut)


def test_garbled_values(naming):
    text = (naming / "meas_naming_tran_ascii.raw").read_text()
    position = text.index("Values:") + 200
    garbled = OUTPUT / "meas_garbled_values.raw"
    garbled.write_text(text[:position] + "x!" + text[position + 2:])
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(garbled)


def test_garbled_tail(naming):
    data = (naming / "meas_naming_tran_binary.raw").read_bytes()
    garbled = OUTPUT / "meas_garbled_tail.raw"
    garbled.write_bytes(data + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(garbled)


def test_unknown_format():
    unknown = OUTPUT / "meas_unknown.raw"
    OUTPUT.mkdir(exist_ok=True)
    unknown.write_bytes("Title: x\nOffset: 0\n".encode("utf-16"))
    with pytest.raises(RawFileError, match="unknown format"):
        read_raw(unknown)
    unknown.write_text("Title: x\nDate: today\nPlotname: p\nFlags: real\nDimensions: 2\n")
    with pytest.raises(RawFileError, match="unknown header line"):
        read_raw(unknown)
    unknown.write_text("Title: x\nPlotname: p\nFlags: double\nNo. Variables: 1\n"
                       "No. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n")
    with pytest.raises(RawFileError, match="unknown flags"):
        read_raw(unknown)


def test_missing_file():
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(OUTPUT / "meas_not_there.raw")
