"""Batch ngspice runs for the command benches."""
import os
import subprocess
from pathlib import Path

from squall_meas import MeasurementError

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class BenchError(MeasurementError):
    """A simulation that failed or left no result."""


def environment(*extra):
    """Run folder, kit header and cell netlist that signoff passes, then any extra variables."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", *extra]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff sim")
    values = [os.environ[name] for name in names]
    return [Path(values[0])] + values[1:]


def check_log(text, name):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "singular matrix" in lowered or "timestep too small" in lowered:
            raise BenchError(f"{name}: ngspice reports {line.strip()!r}")


def run_ngspice(folder, name, deck, outputs):
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    check_log(result.stdout, name)
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output}, see {name}.log")
    return result.stdout
