import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_lines_match_generator(tmp_path):
    # lines.py draws the layout and extracts it with Magic, so a missing Magic fails here
    fresh = tmp_path / "lines.spice"
    subprocess.run([sys.executable, str(ROOT / "design" / "lines.py"), str(fresh)], check=True,
                   timeout=600)
    assert fresh.read_text() == (ROOT / "design" / "lines.spice").read_text(), \
        "design/lines.spice differs from design/lines.py; run make lines"


def test_committed_stepped_input_matches_generator(tmp_path):
    fresh = tmp_path / "pa_comp_input.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "stepped_input.py"), str(fresh)],
                   check=True, timeout=60)
    assert fresh.read_text() == (ROOT / "benches" / "pa_comp_input.spice").read_text(), \
        "benches/pa_comp_input.spice differs from benches/stepped_input.py"
