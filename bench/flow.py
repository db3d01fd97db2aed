import json
import os
import pathlib
import re
import subprocess
import sys

from pllsim import report

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow/run.sh"
DESIGN = "asap7/weiqpll_ctrl/base"
CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
TIME_UNITS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}
ROUTE_METRIC = "detailedroute__route__drc_errors"

SECTION = re.compile(r"^corner (\S+) (max|min)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group .+$")
ENDPOINT = re.compile(r"^\S+ \(\S+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
TIME_UNIT = re.compile(r"^time (\S+)$")
UNIT = re.compile(r"^\w+ \S+$")
VIOLATION = "violation type:"
CHECK = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")


class FlowError(RuntimeError):
    pass


def time_scale(text):
    """Nanoseconds in one unit of the report's times."""
    for line in text.splitlines():
        match = TIME_UNIT.match(line.strip())
        if match:
            if match.group(1) not in TIME_UNITS:
                raise FlowError(f"unknown time unit {match.group(1)}")
            return TIME_UNITS[match.group(1)]
    raise FlowError("no time unit in the corner report")


def corner_slacks(text):
    """Worst slack of each corner and delay, in nanoseconds, from the flow's corner report."""
    scale = time_scale(text)
    worst = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in worst:
                raise FlowError(f"line {number}: corner {section[0]} {section[1]} repeated")
            worst[section] = None
            continue
        if section is None:
            if TIME_UNIT.match(line) or UNIT.match(line):
                continue
            raise FlowError(f"line {number}: unread line before the first corner: {line}")
        if GROUP.match(line) or HEADER.match(line):
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise FlowError(f"line {number}: unread line: {line}")
        slack = float(match.group(3))
        if (slack < 0) != (match.group(4) == "VIOLATED"):
            raise FlowError(f"line {number}: slack {slack} marked {match.group(4)}")
        slack *= scale
        worst[section] = slack if worst[section] is None else min(worst[section], slack)
    for corner in CORNERS:
        for delay in DELAYS:
            if worst.get((corner, delay)) is None:
                raise FlowError(f"no {delay} paths at corner {corner} in the corner report")
    return worst


def route_violations(drc_text, metrics_text):
    """Detailed-route violations, counted in the DRC report and checked against the route's own metric."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if line.startswith(VIOLATION):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"DRC report line {number}: unread line: {line}")
    try:
        metric = json.loads(metrics_text)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {ROUTE_METRIC} in the route metrics: {error!r}") from error
    if not isinstance(metric, int) or metric != count:
        raise FlowError(f"the DRC report lists {count} violations and the route metric says {metric}")
    return count


def setup_checks(text):
    """Items of each finding in the flow's check_setup report, which must be whole; no finding is no entry."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != "check_setup" or lines[-1] != "end":
        raise FlowError("the setup check report is not whole")
    counts = {}
    finding, left = None, 0
    for number, line in enumerate(lines[1:-1], 2):
        match = CHECK.match(line)
        if match:
            if left:
                raise FlowError(f"setup check line {number}: {left} items of {finding} not listed")
            finding, left = match.group(2), int(match.group(1))
            counts[finding] = counts.get(finding, 0) + left
        elif line[0].isspace() and left:
            left -= 1
        else:
            raise FlowError(f"setup check line {number}: unread line: {line}")
    if left:
        raise FlowError(f"{left} items of {finding} not listed in the setup check report")
    return counts


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        corners = (reports / "6_corners.rpt").read_text()
        drc = (reports / "5_route_drc.rpt").read_text()
        metrics = (logs / "5_2_route.json").read_text()
        checks = (reports / "6_checks.rpt").read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from error
    # a clock or endpoint left out of the constraints has no slack, so the corners would not cover it
    findings = setup_checks(checks)
    if any(findings.values()):
        left = ", ".join(f"{count} {finding}" for finding, count in findings.items())
        raise FlowError(f"the constraints leave {left}")
    slacks = corner_slacks(corners)
    result = {"route_violations": route_violations(drc, metrics)}
    result["setup_slack_ns"] = min(slacks[corner, "max"] for corner in CORNERS)
    result["hold_slack_ns"] = min(slacks[corner, "min"] for corner in CORNERS)
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner, "max"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner, "min"]
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    work = folder / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(["sh", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {folder / 'flow.log'}")
    result = figures(work)
    result["cpu_seconds"] = report.cpu_seconds()
    report.emit(result)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
