"""Figures of a routed OpenROAD-flow-scripts run, read from its final reports."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Slack beyond this many ns means that the corner has no constrained path at all.
UNCONSTRAINED_NS = 1e3


class FlowReportError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    setup: float  # ns
    hold: float   # ns


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def slack(word, where):
    value = float(word)
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowReportError(f"{where}: slack {word} ns means no constrained path")
    return value


def corner_slacks(text):
    """Corners of the per-corner slack report, in the order they appear.

    The report holds, for each corner, the line 'corner NAME' and then the lines
    'worst slack max X' (setup and recovery) and 'worst slack min Y' (hold and removal).
    """
    found = {}
    current = None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if not words:
            continue
        where = f"line {number}"
        if len(words) == 2 and words[0] == "corner":
            current = words[1]
            if current in found:
                raise FlowReportError(f"{where}: corner {current} appears twice")
            found[current] = {}
        elif (len(words) == 4 and words[:2] == ["worst", "slack"] and words[2] in ("max", "min")
              and re.fullmatch(NUMBER, words[3])):
            if current is None:
                raise FlowReportError(f"{where}: slack before any corner")
            if words[2] in found[current]:
                raise FlowReportError(f"{where}: corner {current} has two {words[2]} slacks")
            found[current][words[2]] = slack(words[3], where)
        else:
            raise FlowReportError(f"{where}: cannot read '{line.strip()}'")
    if not found:
        raise FlowReportError("no corner in the slack report")
    corners = []
    for name, values in found.items():
        missing = [check for check in ("max", "min") if check not in values]
        if missing:
            raise FlowReportError(f"corner {name} has no {' or '.join(missing)} slack")
        corners.append(Corner(name, values["max"], values["min"]))
    return corners


def worst(corners):
    """The worst setup and the worst hold corner, which may differ."""
    if not corners:
        raise FlowReportError("no corner to compare")
    return min(corners, key=lambda corner: corner.setup), min(corners, key=lambda corner: corner.hold)


def drc_violations(text):
    """Number of violations in the detailed router's DRC report, which is empty when clean."""
    count = 0
    located = 0
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if count != located:
                raise FlowReportError(f"line {number}: the violation before has no bbox")
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowReportError(f"line {number}: cannot read '{line.strip()}'")
        elif line.strip().startswith("bbox ="):
            if not re.search(r"\bon Layer \S+", line):
                raise FlowReportError(f"line {number}: bbox without its layer")
            located += 1
    if count != located:
        raise FlowReportError("the last violation has no bbox")
    return count


def antenna_nets(log):
    """Nets with antenna violations in the last check of a stage log (message ANT-0002)."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise FlowReportError("the log holds no antenna check")
    return int(counts[-1])


def metrics(text, keys):
    """Numbers of a stage's metrics file, by key."""
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics are not JSON: {error}") from error
    if not isinstance(table, dict):
        raise FlowReportError("metrics are not a table")
    values = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"metric {key} is missing or not a number")
        values[key] = value
    return values
