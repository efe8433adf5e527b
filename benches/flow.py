#!/usr/bin/env python3
"""Search logic through the kit's stock OpenROAD flow, and its final layout timed at each corner."""
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from squall_meas.flowreport import (CORNERS, FlowReportError, figures, make_variables,  # noqa: E402
                                    read_route_violations, read_worst_slacks)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "logic" / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "logic" / "flow" / "corner_timing.tcl"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORES = 2
VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE",
             *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(label, command, log, cwd, env):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{label} exited with {result.returncode}, see {log}")


def environment():
    for name in ("FLOW_HOME", "PDK_ROOT", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"not on PATH: {', '.join(missing)}")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        fail(f"no Makefile in FLOW_HOME ({flow_home})")
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("MAKEFLAGS", None)
    return flow_home, Path(os.environ["SIGNOFF_DIR"]).resolve(), env


def main():
    flow_home, run_dir, env = environment()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    started = time.monotonic()
    run("the flow", make, run_dir / "flow.log", work, env)
    printing = [*make, "-s", *(f"print-{name}" for name in VARIABLES)]
    run("make print", printing, run_dir / "variables.log", work, env)
    try:
        paths = make_variables((run_dir / "variables.log").read_text(), VARIABLES)
    except FlowReportError as error:
        fail(error)
    results, reports, logs = (Path(paths[name])
                              for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # one corner loaded at a time, the SDC read afresh on the routed tree
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            fail(f"{corner} corner has {len(libraries)} Liberty files, the timing run takes one")
        corner_env = dict(env, FLOW_LIBERTY=libraries[0], FLOW_ODB=str(results / "6_final.odb"),
                          FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=paths["SDC_FILE"])
        for name in ("FLOW_LIBERTY", "FLOW_ODB", "FLOW_SPEF", "FLOW_SDC"):
            if not Path(corner_env[name]).is_file():
                fail(f"{corner_env[name]} is missing")
        timing = ["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_SCRIPT)]
        run(f"timing at {corner}", timing, run_dir / f"timing_{corner}.log", run_dir, corner_env)
    elapsed = time.monotonic() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"flow: {elapsed:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)

    try:
        violations = read_route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
        slacks = {corner: read_worst_slacks(run_dir / f"timing_{corner}.log") for corner in CORNERS}
        lines = figures(violations, slacks)
    except FlowReportError as error:
        fail(error)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
