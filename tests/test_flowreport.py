import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from squall_meas.flowreport import (FlowReportError, count_drc_violations, figures,  # noqa: E402
                                    make_variables, read_route_violations, read_worst_slacks,
                                    route_violations, worst_slacks)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
THREE = (CASES / "route_drc_three.rpt").read_text()
SLOW = (CASES / "timing_slow.log").read_text()
FAST = (CASES / "timing_fast.log").read_text()


# route violations
def test_drc_report_counts_each_violation():
    assert count_drc_violations(THREE) == 3
    assert count_drc_violations("") == 0
    assert count_drc_violations("\n\n") == 0


def test_three_violations_agree_with_metrics(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(THREE)
    assert read_route_violations(report, CASES / "route_metrics_three.json") == 3


def test_clean_route_reads_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert read_route_violations(report, CASES / "route_metrics_clean.json") == 0


@pytest.mark.parametrize("text", [
    "garbage\n",
    THREE.replace("violation type: Short", "violation Short", 1),
    THREE.replace("\tbbox = (26.8400", "\tbox = (26.8400"),
    "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n" + THREE,
    THREE.rsplit("\n", 2)[0] + "\n",
    "violation type:\n\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer met1\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(FlowReportError):
        count_drc_violations(text)


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__route__drc_errors": 6},
    {"detailedroute__route__drc_errors": "3"},
    {"detailedroute__route__drc_errors__iter:0": 3},
    {},
])
def test_report_and_metrics_disagreeing_fails(metrics):
    with pytest.raises(FlowReportError):
        route_violations(THREE, metrics)


def test_missing_or_garbled_route_files_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    with pytest.raises(FlowReportError):
        read_route_violations(report, CASES / "route_metrics_clean.json")
    report.write_text("")
    with pytest.raises(FlowReportError):
        read_route_violations(report, tmp_path / "5_2_route.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(FlowReportError):
        read_route_violations(report, broken)
    listed = tmp_path / "list.json"
    listed.write_text(json.dumps([0]))
    with pytest.raises(FlowReportError):
        read_route_violations(report, listed)


# slack at each corner
UNTIMED = "Warning: There are 2 unconstrained endpoints."
def test_worst_slacks_from_timing_runs():
    assert worst_slacks(SLOW) == (pytest.approx(9.6567), pytest.approx(0.4250))
    assert worst_slacks(FAST) == (pytest.approx(11.1235), pytest.approx(0.1947))


def test_negative_slack_is_read_with_its_sign():
    text = "worst slack max -1.2500\nworst slack min -0.0300\n"
    assert worst_slacks(text) == (pytest.approx(-1.25), pytest.approx(-0.03))


@pytest.mark.parametrize("text", [
    SLOW.replace("worst slack min 0.4250", "worst slack min INF"),
    SLOW.replace("worst slack max 9.6567", "worst slack max INF"),
    SLOW.replace("worst slack min 0.4250\n", ""),
    SLOW.replace("worst slack max 9.6567\n", ""),
    SLOW + "worst slack min 0.5000\n",
    SLOW.replace("worst slack max 9.6567", "worst slack max 9.65.67"),
    SLOW.replace("worst slack max 9.6567", "worst slack max 1e30"),
    SLOW.replace("worst slack min 0.4250", "worst slack hold 0.4250"),
    SLOW.replace("worst slack max", f"{UNTIMED}\nworst slack max"),
    SLOW.replace("worst slack max", "[ERROR STA-0562] unknown flag\nworst slack max"),
    "",
])
def test_garbled_or_incomplete_timing_run_fails(text):
    with pytest.raises(FlowReportError):
        worst_slacks(text)


def test_missing_timing_log_fails(tmp_path):
    with pytest.raises(FlowReportError):
        read_worst_slacks(tmp_path / "timing_slow.log")


def test_figures_keep_each_corner_in_place():
    expected = ["route_violations = 3",
                "setup_slack_slow_ns = 9.6567", "hold_slack_slow_ns = 0.4250",
                "setup_slack_fast_ns = 11.1235", "hold_slack_fast_ns = 0.1947"]
    slow, fast = worst_slacks(SLOW), worst_slacks(FAST)
    assert figures(3, {"slow": slow, "fast": fast}) == expected
    assert figures(3, {"fast": fast, "slow": slow}) == expected


def test_figures_without_a_corner_fail():
    with pytest.raises(FlowReportError):
        figures(0, {"slow": (9.6567, 0.425)})
    with pytest.raises(FlowReportError):
        figures(0, {"slow": (9.6567, 0.425), "typical": (10.0, 0.3)})


# flow variables
NAMES = ("RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")


def test_make_variables_read_each_name():
    found = make_variables((CASES / "variables.log").read_text(), NAMES)
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert found["RESULTS_DIR"].endswith("results/sky130hd/sar_ctrl/base")


@pytest.mark.parametrize("text", [
    "RESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: slow.lib\n",
    "RESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: slow.lib\nFAST_LIB_FILES: \n",
    "RESULTS_DIR: /tmp/a\nRESULTS_DIR: /tmp/b\nSLOW_LIB_FILES: slow.lib\n"
    "FAST_LIB_FILES: fast.lib\n",
    "",
])
def test_missing_or_doubled_make_variable_fails(text):
    with pytest.raises(FlowReportError):
        make_variables(text, NAMES)


# the bench stops before any figure
def run_bench(tmp_path, **changes):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), FLOW_HOME=str(tmp_path),
               PDK_ROOT=str(tmp_path))
    env.update(changes)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env,
                          capture_output=True, text=True, timeout=60)


def test_bench_fails_without_its_tools(tmp_path):
    result = run_bench(tmp_path, PATH=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "not on PATH" in result.stderr
    assert "slack" not in result.stdout


def test_bench_fails_when_make_fails(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@exit 3\n")
    result = run_bench(tmp_path, FLOW_HOME=str(flow_home))
    assert result.returncode != 0
    assert "the flow exited with 2" in result.stderr
    assert result.stdout == ""


def test_bench_fails_when_the_flow_leaves_nothing(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("%:\n\t@true\nall:\n\t@true\n")
    result = run_bench(tmp_path, FLOW_HOME=str(flow_home))
    assert result.returncode != 0
    assert "gave no value" in result.stderr
    assert result.stdout == ""
