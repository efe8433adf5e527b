import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "testbench"
BENCH = ROOT / "benches" / "logic.py"

sys.path.insert(0, str(ROOT / "benches"))

from squall_meas import MeasurementError, summary, unknown_after_reset  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_summary_known_answer():
    assert summary(case("pass.log"), "tb_search") == (37, 0)
    result = summary(case("two_failed.log"), "tb_search")
    assert result.passed == 35
    assert result.failed == 2


@pytest.mark.parametrize("name, message", [
    ("garbled_count.log", "garbled"),
    ("truncated.log", "no summary"),
    ("doubled.log", "2 summary lines"),
    ("fail_lines_differ.log", "2 FAIL lines"),
])
def test_bad_summary_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        summary(case(name), "tb_search")


def test_missing_output_fails():
    with pytest.raises(MeasurementError, match="no summary"):
        summary("", "tb_search")
    with pytest.raises(MeasurementError, match="no output"):
        summary(None, "tb_search")
    with pytest.raises(MeasurementError, match="no count"):
        unknown_after_reset(case("pass.log"))


def test_unknown_bits_known_answer():
    assert unknown_after_reset(case("reset_unknown.log")) == 3
    assert summary(case("reset_unknown.log"), "tb_reset") == (470, 2)


@pytest.mark.parametrize("name, message", [
    ("reset_doubled.log", "2 counts"),
    ("reset_garbled.log", "garbled"),
])
def test_bad_unknown_count_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        unknown_after_reset(case(name))


def run_bench(environment):
    return subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_bench_prints_three_figures(tmp_path):
    result = run_bench({**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["failures", "checks", "unknown_after_reset"]
    assert int(figures["failures"]) == 0
    assert int(figures["checks"]) >= 16
    assert int(figures["unknown_after_reset"]) == 0
    assert (tmp_path / "tb_search.log").is_file()


def test_bench_without_folder_or_tools_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_bench(environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""

    result = run_bench({**environment, "SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_a_compile_error(tmp_path):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(BENCH, copy / "benches" / "logic.py")
    shutil.copytree(ROOT / "benches" / "squall_meas", copy / "benches" / "squall_meas",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "logic", copy / "logic")
    (copy / "logic" / "broken.sv").write_text("module broken;\n  logic value\nendmodule\n")
    run = tmp_path / "run"
    run.mkdir()

    result = subprocess.run([sys.executable, str(copy / "benches" / "logic.py")], cwd=copy,
                            env={**os.environ, "SIGNOFF_DIR": str(run)},
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "iverilog failed on tb_search" in result.stderr
    assert result.stdout == ""
