"""Figures of the stock OpenROAD flow: detailed-route violations and worst slack at one corner."""
import json
import math
import re
from pathlib import Path

from .errors import MeasurementError

# the flow's own order of corners, slow first
CORNERS = ("slow", "fast")

DRC_METRIC = "detailedroute__route__drc_errors"
# larger than any real slack of a 40 ns clock; OpenSTA prints INF where no path is timed
SLACK_BOUND_NS = 1e6

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_VARIABLE = re.compile(r"^([A-Z][A-Z0-9_]*): (.*)$")


class FlowReportError(MeasurementError):
    """A flow report or log that is missing, garbled or incomplete."""


def make_variables(text, names):
    """Values of `names` from the output of the flow's print-NAME targets."""
    found = {}
    for line in text.splitlines():
        match = _VARIABLE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowReportError(f"{match.group(1)} printed twice by the flow's makefile")
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowReportError(f"the flow's makefile gave no value for {', '.join(missing)}")
    return found


def count_drc_violations(text):
    """Number of violations in a detailed router's DRC report (empty when clean)."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if count != boxes:
                raise FlowReportError(f"DRC report line {number}: violation without a bbox")
            if not line.split(":", 1)[1].strip():
                raise FlowReportError(f"DRC report line {number}: violation without a type")
            count += 1
        elif line[0] in " \t" and count:
            if line.strip().startswith("bbox ="):
                boxes += 1
        else:
            raise FlowReportError(f"DRC report line {number} not understood: {line.strip()!r}")
    if count != boxes:
        raise FlowReportError("DRC report ends in a violation without a bbox")
    return count


def route_violations(report_text, metrics):
    """Violations of the final DRC report, which must agree with the route stage's metric."""
    count = count_drc_violations(report_text)
    recorded = metrics.get(DRC_METRIC)
    if not isinstance(recorded, int) or isinstance(recorded, bool):
        raise FlowReportError(f"route metrics have no integer {DRC_METRIC}")
    if recorded != count:
        raise FlowReportError(f"DRC report lists {count} violations, route metrics say {recorded}")
    return count


def read_route_violations(report_path, metrics_path):
    report_path, metrics_path = Path(report_path), Path(metrics_path)
    for path in (report_path, metrics_path):
        if not path.is_file():
            raise FlowReportError(f"{path} is missing")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{metrics_path} holds no metrics")
    return route_violations(report_path.read_text(), metrics)


def worst_slacks(log_text):
    """(setup, hold) worst slack in ns from a timing run's log at one corner.

    check_setup's warnings mean that some endpoint is not timed, so they fail too.
    """
    found = {}
    for line in log_text.splitlines():
        if line.startswith("Warning: There ") or line.startswith("[ERROR"):
            raise FlowReportError(f"timing run: {line.strip()}")
        match = _WORST.match(line)
        if not match:
            if line.startswith("worst slack"):
                raise FlowReportError(f"timing run line not understood: {line.strip()!r}")
            continue
        side, value = match.groups()
        if side in found:
            raise FlowReportError(f"timing run gives worst {side} slack twice")
        if not re.fullmatch(_NUMBER, value):
            raise FlowReportError(f"timing run gives no {side} slack: {value}")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= SLACK_BOUND_NS:
            raise FlowReportError(f"timing run gives no {side} slack: {value}")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise FlowReportError(f"timing run gives no worst {side} slack")
    return found["max"], found["min"]


def read_worst_slacks(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise FlowReportError(f"{log_path} is missing")
    return worst_slacks(log_path.read_text())


def figures(violations, slacks):
    """Printed lines from the violation count and {corner: (setup, hold)} in ns."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowReportError(f"no slack at the {', '.join(missing)} corner")
    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        setup, hold = slacks[corner]
        lines += [f"setup_slack_{corner}_ns = {setup:.4f}", f"hold_slack_{corner}_ns = {hold:.4f}"]
    return lines
