#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py  slack, violations and area of the routed sequencer
# ----------------------------------------------------------------------------
"""Figures of the sequencer's stock flow run, as name = value lines.

    flow_report.py WORK

WORK is the folder that flow/sequencer_flow.sh filled.
"""
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type: ", re.MULTILINE)
DRC_BOX = re.compile(r"^\s*bbox = \(", re.MULTILINE)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
LIMIT_VIOLATION = re.compile(r"^(?!.*\bslack \(VIOLATED\)).*\(VIOLATED\)\s*$", re.MULTILINE)

# ---- finish report ---------------------------------------------------------
FINISH_REPORT = pathlib.Path("reports") / "ihp-sg13g2" / "sequencer" / "base" / "6_finish.rpt"
LIMIT_KINDS = (("slew", "max_slew", "max slew"),
               ("capacitance", "max_cap", "max cap"),
               ("fanout", "max_fanout", "max fanout"))

# OpenSTA reports an unconstrained design as a huge slack.
SLACK_LIMIT_NS = 1e6


class FlowReportError(ValueError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: metric {key} is {value!r}")
    return value


# ---- timing ----------------------------------------------------------------
def corner_slack(text, corner):
    """Setup and hold slack in ns from one corner's timing report."""
    names = CORNER_LINE.findall(text)
    if names != [corner]:
        raise FlowReportError(f"timing report of {corner} names corners {names}")
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowReportError(f"{corner}: worst slack {kind} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowReportError(f"{corner}: worst slack {kind} reads {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise FlowReportError(f"{corner}: worst slack {kind} is {value}, so nothing is timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowReportError(f"{corner}: no worst slack {kind}")
    return found["max"], found["min"]


def limit_violations(text):
    """Pins over a Liberty limit (slew, capacitance, fanout) in one timing report."""
    return len(LIMIT_VIOLATION.findall(text))


def finish_limit_violations(text):
    """Slew, capacitance and fanout violation counts of the flow's finish report."""
    counts = {}
    for kind, section, label in LIMIT_KINDS:
        headers = re.findall(rf"^finish {section}_violation_count\s*$", text, re.MULTILINE)
        if len(headers) != 1:
            raise FlowReportError(f"finish report has {len(headers)} {section}_violation_count sections")
        found = re.findall(rf"^{label} violation count (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            raise FlowReportError(f"finish report: {label} violation count reads {found}")
        counts[kind] = int(found[0])
    return counts


def worst_slack(slacks):
    """Worst setup and hold slack over the corners of {corner: (setup, hold)}."""
    if not slacks:
        raise FlowReportError("no corner timed")
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold


# ---- layout ----------------------------------------------------------------
def route_violations(text, metrics):
    """Violations left by the detailed router, checked against its own count."""
    entries = len(DRC_ENTRY.findall(text))
    boxes = len(DRC_BOX.findall(text))
    if entries != boxes:
        raise FlowReportError(f"routing DRC report has {entries} violations but {boxes} boxes")
    counted = metric(metrics, "detailedroute__route__drc_errors", "route metrics")
    if counted != entries:
        raise FlowReportError(f"routing DRC report lists {entries} violations, the router counted {counted}")
    return entries


def antenna_violations(text):
    """Antenna violations (nets, pins) of the final layout."""
    counts = []
    for pattern, name in ((ANTENNA_NETS, "net"), (ANTENNA_PINS, "pin")):
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowReportError(f"antenna check gives {len(found)} {name} counts")
        counts.append(int(found[0]))
    return tuple(counts)


def area_figures(metrics):
    return {
        "core_area_um2": metric(metrics, "finish__design__core__area", "final metrics"),
        "die_area_um2": metric(metrics, "finish__design__die__area", "final metrics"),
        "cell_area_um2": metric(metrics, "finish__design__instance__area__stdcell", "final metrics"),
        "cell_count": int(metric(metrics, "finish__design__instance__count__stdcell", "final metrics")),
    }


# ---- all figures -----------------------------------------------------------
def figures(work):
    work = pathlib.Path(work)
    reports = {corner: read_text(work / f"timing_{corner}.rpt") for corner in CORNERS}
    slacks = {corner: corner_slack(reports[corner], corner) for corner in CORNERS}
    setup, hold = worst_slack(slacks)
    routing = route_violations(read_text(work / "route_drc.rpt"), read_metrics(work / "route.json"))
    antenna_nets, _ = antenna_violations(read_text(work / "layout.rpt"))
    limits = finish_limit_violations(read_text(work / FINISH_REPORT))
    corner_limits = max(limit_violations(text) for text in reports.values())

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        result[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    result["setup_slack_ns"] = setup
    result["hold_slack_ns"] = hold
    result["route_drc_violations"] = routing
    result["antenna_violations"] = antenna_nets
    for kind, count in limits.items():
        result[f"{kind}_violations"] = count
    result["limit_violations"] = corner_limits
    # A pin over a limit in the finish report and at a corner counts twice,
    # which only matters once the figure is already above its limit of 0.
    result["violations"] = routing + antenna_nets + sum(limits.values()) + corner_limits
    result.update(area_figures(read_metrics(work / "final.json")))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
