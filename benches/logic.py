#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from squall_meas import MeasurementError, summary, unknown_after_reset  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
BUILD_SECONDS = 120
RUN_SECONDS = 300


class LogicError(MeasurementError):
    """A testbench that did not build or run to its end."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run_testbench(top, folder):
    sources = sorted(LOGIC.glob("*.sv"))
    if not sources:
        raise LogicError(f"no SystemVerilog sources in {LOGIC}")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    try:
        build = subprocess.run(
            [tool("iverilog"), "-g2012", "-I", str(LOGIC), "-s", top, "-o", str(image),
             *map(str, sources)],
            cwd=ROOT, capture_output=True, text=True, timeout=BUILD_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog on {top} took more than {BUILD_SECONDS} s") from None
    (folder / f"{top}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}, see {top}.build.log")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder,
                             capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise LogicError(f"vvp on {top} took more than {RUN_SECONDS} s") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode < 0:
        raise LogicError(f"vvp crashed on {top} with signal {-run.returncode}, see {top}.log")
    return run.returncode, run.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise LogicError(f"SIGNOFF_DIR {folder} is not a folder")

    search_code, search_text = run_testbench("tb_search", folder)
    reset_code, reset_text = run_testbench("tb_reset", folder)
    search = summary(search_text, "tb_search")
    reset = summary(reset_text, "tb_reset")
    unknown = unknown_after_reset(reset_text)

    print(f"failures = {search.failed + reset.failed}")
    print(f"checks = {search.passed + search.failed}")
    print(f"unknown_after_reset = {unknown}")

    # a testbench with failed checks ends in $fatal, so a non-zero exit is expected exactly
    # when it counted failures; the failures are then a figure, not a broken run
    status = 0
    for top, code, result in (("tb_search", search_code, search), ("tb_reset", reset_code, reset)):
        if (code != 0) != (result.failed > 0):
            print(f"{top}: vvp exited with {code} after {result.failed} failed checks, "
                  f"see {top}.log", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
