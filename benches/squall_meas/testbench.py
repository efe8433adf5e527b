import re
from collections import namedtuple

from .errors import MeasurementError

Summary = namedtuple("Summary", "passed failed")

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
UNKNOWN = re.compile(r"unknown output bits after reset: (\d+)")
UNKNOWN_LABEL = "unknown output bits after reset:"


def summary(text, bench):
    """Passed and failed checks from the one summary line of a self-checking testbench.

    Every failed check prints its own line beginning with FAIL, so their number must agree
    with the summary.
    """
    if text is None:
        raise MeasurementError(f"{bench}: no output")
    lines = [line.strip() for line in text.splitlines()]
    found = []
    for line in lines:
        if not line.startswith("FAIL") and ("passed" in line or "failed" in line):
            match = SUMMARY.fullmatch(line)
            if match is None:
                raise MeasurementError(f"{bench}: summary line {line!r} is garbled")
            found.append(Summary(int(match[1]), int(match[2])))
    if not found:
        raise MeasurementError(f"{bench}: no summary line")
    if len(found) > 1:
        raise MeasurementError(f"{bench}: {len(found)} summary lines")

    result = found[0]
    fail_lines = sum(1 for line in lines if line.startswith("FAIL"))
    if fail_lines != result.failed:
        raise MeasurementError(f"{bench}: {fail_lines} FAIL lines, but the summary counts "
                               f"{result.failed} failed")
    return result


def unknown_after_reset(text, bench="tb_reset"):
    """Unknown output bits that the reset test counted after reset was asserted."""
    if text is None:
        raise MeasurementError(f"{bench}: no output")
    counts = []
    for line in (line.strip() for line in text.splitlines()):
        if line.startswith(UNKNOWN_LABEL):
            match = UNKNOWN.fullmatch(line)
            if match is None:
                raise MeasurementError(f"{bench}: unknown-bit line {line!r} is garbled")
            counts.append(int(match[1]))
    if not counts:
        raise MeasurementError(f"{bench}: no count of unknown output bits")
    if len(counts) > 1:
        raise MeasurementError(f"{bench}: {len(counts)} counts of unknown output bits")
    return counts[0]
