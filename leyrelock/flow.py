"""Figures of the OpenROAD flow's reports"""

import re
from pathlib import Path

UNITS_NS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0, "1us": 1e3}
STAGE = re.compile(r"^Running \S+, stage (\S+)$")


class FlowError(ValueError):
    pass


def read(path):
    """Text of a report, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{where}: '{text}' is not a finite number")
    return value


def drc_markers(report, route_log):
    """Markers in the detailed router's final DRC report, checked against the router's own count.

    An empty report is a clean route, so the count that the router logs last must be there and agree.
    """
    markers = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not (line[0].isspace() and markers):
            raise FlowError(f"DRC report line {number} not understood: {line.strip()}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if "[INFO DRT-0198] Complete detail routing." not in route_log or not counts:
        raise FlowError("the route log has no finished detailed route")
    if int(counts[-1]) != markers:
        raise FlowError(f"the DRC report holds {markers} markers, the router counted {counts[-1]}")
    return markers


def antenna_nets(route_log):
    """Nets that break the antenna rules in the last check of the routed design."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not found:
        raise FlowError("the route log has no antenna check")
    return int(found[-1])


def slack(report):
    """Corner name and the worst setup and hold slack, in ns, of a sign-off timing report."""
    lines = report.splitlines()
    if not lines or not lines[0].startswith("corner "):
        raise FlowError("the timing report does not begin with its corner")
    if lines[-1].strip() != "end of report":
        raise FlowError("the timing report is cut short")
    corner = lines[0].split(None, 1)[1].strip()

    units = [line.split()[1] for line in lines if re.match(r"^\s*time \S+\s*$", line)]
    if len(units) != 1 or units[0] not in UNITS_NS:
        raise FlowError(f"{corner}: time unit {units} not understood")
    scale = UNITS_NS[units[0]]

    found = {}
    for line in lines:
        match = re.match(r"^worst slack (max|min)\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in found:
                raise FlowError(f"{corner}: two worst {match.group(1)} slacks")
            found[match.group(1)] = _number(match.group(2), f"{corner} worst slack {match.group(1)}") * scale
        elif line.startswith("worst slack"):
            raise FlowError(f"{corner}: line not understood: {line.strip()}")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{corner}: no worst {kind} slack")
    return {"corner": corner, "setup_ns": found["max"], "hold_ns": found["min"]}


def worst(corners):
    """Worst setup and hold slack over the corners' slack figures, each with its corner."""
    if not corners:
        raise FlowError("no corner timed")
    setup = min(corners, key=lambda c: c["setup_ns"])
    hold = min(corners, key=lambda c: c["hold_ns"])
    return {"setup_ns": setup["setup_ns"], "setup_corner": setup["corner"],
            "hold_ns": hold["hold_ns"], "hold_corner": hold["corner"]}


def cell_usage(report_log):
    """Counts and areas of the final report's cell type table, by type."""
    lines = report_log.splitlines()
    heads = [k for k, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(heads) != 1:
        raise FlowError("the final report has no cell type table")
    table = {}
    for line in lines[heads[0] + 1:]:
        match = re.match(r"^  (\S.*?)\s+(\d+)\s+(\S+)\s*$", line)
        if not match:
            break
        table[match.group(1)] = (int(match.group(2)), _number(match.group(3), f"cell type {match.group(1)}"))
    if "Total" not in table:
        raise FlowError("the cell type table has no total")
    return table


def design_area(report_log):
    """Standard-cell area in um^2 and utilisation in %, from the final report."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", report_log, re.M)
    if not found:
        raise FlowError("the final report has no design area")
    area, utilisation = found[-1]
    return _number(area, "design area"), _number(utilisation, "utilisation")


def stage(line):
    """Name of the flow stage that a log line starts, or None."""
    match = STAGE.match(line.strip())
    return match.group(1) if match else None
