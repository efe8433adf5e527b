import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"


def run(tmp_path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options, "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("options", [
    ["--pa-comp"],
    ["--rf-sp-port2", "{present}", "--rf-sp-port1"],
    ["--whole"],
])
def test_missing_input_fails(tmp_path, options):
    present = tmp_path / "present.raw"
    present.write_text("Title: placeholder\n")
    missing = tmp_path / "missing.raw"
    arguments = [option.format(present=present) for option in options] + [str(missing)]

    result = run(tmp_path, *arguments)

    assert result.returncode != 0
    assert "missing.raw" in result.stderr
    assert "no such file" in result.stderr
    assert not list(tmp_path.glob("out/*.png"))


def test_unreadable_input_fails(tmp_path):
    garbled = tmp_path / "pa_comp.raw"
    garbled.write_bytes(b"not a raw file\n")

    result = run(tmp_path, "--pa-comp", str(garbled))

    assert result.returncode != 0
    assert "pa_comp" in result.stderr and "unknown format" in result.stderr
    assert not (tmp_path / "out" / "pout_pin.png").exists()
