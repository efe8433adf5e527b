import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
BUILD = ROOT / "build" / "logic"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")

LEVEL_START_BUG = """\
Deliberate test bug, applied only to a copy of sar_ctrl.sv by this test: start is taken as a
level instead of a rising edge, so a start held high begins a new search one clock after done.
--- a/sar_ctrl.sv
+++ b/sar_ctrl.sv
@@ -32,7 +32,7 @@
       start_last <= start_sample;
     end
 
-  assign start_rise = start_sample & ~start_last;
+  assign start_rise = start_sample;
 
   // search
   always_ff @(posedge clk or negedge rst_n)
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the logic testbenches cannot run")
    return path


def run_bench(top, sources, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    image = out_dir / f"{top}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed on {top}:\n{build.stdout}{build.stderr}"

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    (out_dir / f"{top}.log").write_text(run.stdout + run.stderr)
    assert run.returncode >= 0, f"vvp crashed on {top} with signal {-run.returncode}:\n{run.stderr}"

    lines = run.stdout.strip().splitlines()
    summary = SUMMARY.match(lines[-1]) if lines else None
    assert summary, f"{top} ended without a summary line:\n{run.stdout}{run.stderr}"
    return run.returncode, int(summary[1]), int(summary[2]), run.stdout


@pytest.mark.parametrize("top", ["tb_sar_ctrl", "tb_reset"])
def test_bench_passes(top):
    code, passed, failed, output = run_bench(top, [LOGIC / f"{top}.sv", LOGIC / "sar_ctrl.sv"],
                                             BUILD)
    assert failed == 0, output
    assert passed > 0, output
    assert code == 0, output


def test_level_start_is_caught(tmp_path):
    for name in ("sar_ctrl.sv", "tb_sar_ctrl.sv"):
        shutil.copy(LOGIC / name, tmp_path / name)
    applied = subprocess.run([tool("patch"), "-p1", "--fuzz=0", "-d", str(tmp_path)],
                             input=LEVEL_START_BUG, capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, f"the planted bug no longer applies:\n{applied.stdout}"

    code, passed, failed, output = run_bench(
        "tb_sar_ctrl", [tmp_path / "tb_sar_ctrl.sv", tmp_path / "sar_ctrl.sv"], tmp_path)
    assert code != 0, output
    assert failed > 0, output
    assert "start held" in output, output
