# ------------------------------------------------------------------------------
# flow_reports.py  parsers for the place-and-route flow's reports
# ------------------------------------------------------------------------------
"""Figures read from the text of OpenROAD-flow-scripts reports and logs and of
OpenSTA logs. Every parser raises FlowReportError on input it cannot read."""

import math
import re

PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")

STA_SECTIONS = ("annotation", "check_setup", "setup", "hold", "paths")


class FlowReportError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: '{text}' is not a finite number")
    return value


def _last(pattern, text, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise FlowReportError(f"{what}: no line matches {pattern!r}")
    return matches[-1]


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def drc_violations(text):
    """Markers of a detailed-route DRC report, counted by violation type.

    An empty report is a clean one. Each marker is a 'violation type:' line
    followed by indented srcs and bbox lines.
    """
    counts = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        head = re.fullmatch(r"violation type: (\S.*?)\s*", line)
        if head:
            if current is not None and not current["bbox"]:
                raise FlowReportError(f"DRC report line {number}: marker before it has no bbox")
            current = {"type": head.group(1), "bbox": False}
            counts[current["type"]] = counts.get(current["type"], 0) + 1
            continue
        body = line.strip()
        if current is None or not line[0].isspace():
            raise FlowReportError(f"DRC report line {number} not understood: {line!r}")
        if re.match(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\) - \(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+$",
                    body):
            if current["bbox"]:
                raise FlowReportError(f"DRC report line {number}: second bbox for one marker")
            current["bbox"] = True
        elif not (body.startswith("srcs:") or body.startswith("congestion information:")):
            raise FlowReportError(f"DRC report line {number} not understood: {line!r}")
    if current is not None and not current["bbox"]:
        raise FlowReportError("DRC report: last marker has no bbox")
    return counts


def route_log_violations(text):
    """Violations that detailed routing reports when it finishes."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowReportError("route log: detailed routing did not complete")
    count = _last(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text,
                  "route log")
    return int(count)


def antenna_violations(text):
    """Nets and pins of the last antenna check in a log, as (nets, pins)."""
    nets = _last(r"^\[INFO ANT-0002\] Found (\d+) net violations", text, "antenna check")
    pins = _last(r"^\[INFO ANT-0001\] Found (\d+) pin violations", text, "antenna check")
    return int(nets), int(pins)


def unrouted_nets(text):
    """Nets that design_is_routed -verbose named, checked against its verdict.

    The flow's route_check.tcl prints the verdict line after the warnings.
    """
    verdicts = re.findall(r"^Unrouted check: (all nets routed|nets left unrouted)\s*$", text,
                          flags=re.MULTILINE)
    if len(verdicts) != 1:
        raise FlowReportError(f"route log: {len(verdicts)} unrouted-net verdicts, expected one")
    nets = re.findall(r"^\[WARNING ODB-0232\] Net (.+) is not routed\.", text, flags=re.MULTILINE)
    if (verdicts[0] == "all nets routed") != (not nets):
        raise FlowReportError(f"route log: verdict '{verdicts[0]}' with {len(nets)} nets named")
    return len(nets)


# ------------------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------------------

def cell_usage(text):
    """Logical cells and their area from the last report_cell_usage table.

    Rows of fill, tap and endcap cells are left out. Returns (cells, area_um2).
    """
    starts = [match.end() for match in re.finditer(r"^Cell type report:.*$", text, re.MULTILINE)]
    if not starts:
        raise FlowReportError("final log: no cell type report")
    rows = {}
    total = None
    for line in text[starts[-1]:].splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(-?[\d.]+)\s*", line)
        if not match:
            raise FlowReportError(f"cell type report: line not understood: {line!r}")
        name, count, area = match.group(1), int(match.group(2)), _number(match.group(3), line)
        if name == "Total":
            total = (count, area)
            break
        rows[name] = (count, area)
    if total is None or not rows:
        raise FlowReportError("cell type report: no Total row")
    if sum(count for count, _ in rows.values()) != total[0]:
        raise FlowReportError("cell type report: rows do not add up to the total count")
    if abs(sum(area for _, area in rows.values()) - total[1]) > 0.01 * (len(rows) + 1):
        raise FlowReportError("cell type report: rows do not add up to the total area")
    logical = {name: row for name, row in rows.items() if name not in PHYSICAL_ONLY}
    return (sum(count for count, _ in logical.values()),
            sum(area for _, area in logical.values()))


def design_area(text):
    """Standard-cell area in um^2 from the last report_design_area line."""
    area = _last(r"^Design area (\S+) um\^2 \S+% utilization\.\s*$", text, "design area")
    return _number(area, "design area")


def corner_power(text):
    """Total power in W of each corner from the report_power tables of a report."""
    power = {}
    corner = None
    watts = False
    for line in text.splitlines():
        head = re.fullmatch(r"Corner: (\S+)\s*", line)
        if head:
            corner = head.group(1)
            if corner in power:
                raise FlowReportError(f"power report: corner {corner} appears twice")
            watts = False
            continue
        if corner is None:
            continue
        if "Power (Watts)" in line:
            watts = True
        elif line.startswith("Total"):
            fields = line.split()
            if not watts or len(fields) != 6 or not fields[5].endswith("%"):
                raise FlowReportError(f"power report: Total row not understood: {line!r}")
            power[corner] = _number(fields[4], f"total power at {corner}")
            corner = None
    if corner is not None:
        raise FlowReportError(f"power report: corner {corner} has no Total row")
    if not power:
        raise FlowReportError("power report: no corner found")
    return power


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def sta_sections(text):
    """Parts of an sta log that the bench's script opens with '== NAME' lines."""
    parts = re.split(r"^== (\S+)\s*$", text, flags=re.MULTILINE)
    sections = dict(zip(parts[1::2], parts[2::2]))
    missing = [name for name in STA_SECTIONS + ("end",) if name not in sections]
    if missing:
        raise FlowReportError(f"sta log: sections missing: {', '.join(missing)}")
    return sections


def log_problems(text):
    """Lines of an sta log that report an error or a warning."""
    return [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]


def unannotated_drivers(section):
    """Driver pins that the SPEF left without parasitics."""
    count = int(_last(r"^Found (\d+) unannotated drivers\.", section, "annotation"))
    partial = int(_last(r"^Found (\d+) partially unannotated drivers\.", section, "annotation"))
    if partial:
        raise FlowReportError(f"annotation: {partial} partially unannotated drivers")
    lines = section.splitlines()
    start = next(index for index, line in enumerate(lines)
                 if line.startswith("Found") and "unannotated drivers." in line)
    pins = []
    for line in lines[start + 1:]:
        if line.startswith("Found"):
            break
        if line.strip():
            pins.append(line.strip())
    if len(pins) != count:
        raise FlowReportError(f"annotation: {count} unannotated drivers but {len(pins)} listed")
    return pins


def worst_slack(section, kind):
    """Worst slack in ns over every path group, 'max' (setup) or 'min' (hold).

    The slack_only table holds one row a path group, recovery and removal
    checks among them, and must agree with report_worst_slack.
    """
    groups = {}
    table = re.search(r"^Group\s+Slack\s*\n-+\s*\n((?:.+\n?)*)", section, re.MULTILINE)
    if not table:
        raise FlowReportError(f"{kind} slack: no path group table")
    for line in table.group(1).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise FlowReportError(f"{kind} slack: row not understood: {line!r}")
        groups[fields[0]] = _number(fields[1], f"{kind} slack of {fields[0]}")
    worst = _number(_last(rf"^worst slack {kind} (\S+)\s*$", section, f"{kind} slack"),
                    f"worst {kind} slack")
    if abs(min(groups.values()) - worst) > 1e-3:
        raise FlowReportError(f"{kind} slack: groups give {min(groups.values())}, "
                              f"report_worst_slack {worst}")
    return worst
