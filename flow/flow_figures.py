import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

DRC_HEAD = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
SECTION = re.compile(r"^corner (\w+) (max|min)$")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
TABLE_RULE = re.compile(r"^-+$")
WORST = re.compile(r"^worst slack max (-?\d+\.\d+)$")
HOLD_METRIC = "finish__timing__hold__ws"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_violations(path):
    """Violations left by the detailed router, from its DRC report."""
    count = 0
    detail_allowed = False
    for number, line in enumerate(read(path).splitlines(), 1):
        if DRC_HEAD.match(line):
            count += 1
            detail_allowed = True
        elif detail_allowed and DRC_DETAIL.match(line):
            pass
        elif line.strip():
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
    return count


def corner_slacks(path):
    """Worst slack over the path groups, keyed by (corner, 'max' or 'min')."""
    slacks = {}
    section = None
    header_seen = False
    for number, line in enumerate(read(path).splitlines(), 1):
        stripped = line.strip()
        match = SECTION.match(stripped)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise ReportError(f"{path}:{number}: section {stripped!r} given twice")
            slacks[section] = []
            header_seen = False
            continue
        if not stripped:
            continue
        if section is None:
            raise ReportError(f"{path}:{number}: line before the first section: {line!r}")
        if stripped.split() == ["Group", "Slack"]:
            header_seen = True
            continue
        if TABLE_RULE.match(stripped):
            continue
        match = GROUP.match(stripped)
        if not match or not header_seen:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        slacks[section].append(float(match.group(2)))

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            values = slacks.get((corner, delay))
            if not values:
                raise ReportError(f"{path}: no {delay} slack at the {corner} corner")
            worst[corner, delay] = min(values)
    return worst


def overall_slacks(report, metrics):
    """Worst setup and hold slack over both corners, from the flow's final report and metrics."""
    setup = None
    for line in read(report).splitlines():
        match = WORST.match(line.strip())
        if match:
            setup = float(match.group(1))
            break
    if setup is None:
        raise ReportError(f"{report}: no 'worst slack max' line")
    try:
        hold = json.loads(read(metrics))[HOLD_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{metrics}: no {HOLD_METRIC}") from error
    if not isinstance(hold, (int, float)):
        raise ReportError(f"{metrics}: {HOLD_METRIC} is not a number")
    return {"max": setup, "min": float(hold)}


def check_derate(path):
    text = read(path)
    for line in DERATES:
        if line not in text:
            raise ReportError(f"{path}: the constraints the final report read lack '{line}'")


def figures(reports, results, logs):
    reports = Path(reports)
    results = Path(results)
    check_derate(results / "6_1_fill.sdc")
    violations = route_violations(reports / "5_route_drc.rpt")
    worst = corner_slacks(reports / "6_finish_corners.rpt")

    # The corner tables must agree with the flow's own worst slack over both corners.
    overall = overall_slacks(reports / "6_finish.rpt", Path(logs) / "6_report.json")
    for delay in ("max", "min"):
        lowest = min(worst[corner, delay] for corner in CORNERS)
        if abs(lowest - overall[delay]) > 0.011:
            raise ReportError(f"worst {delay} slack {lowest} over the corners, {overall[delay]} in the flow's report")

    return {
        "route_violations": violations,
        "setup_slack_slow_ns": worst["slow", "max"],
        "hold_slack_slow_ns": worst["slow", "min"],
        "setup_slack_fast_ns": worst["fast", "max"],
        "hold_slack_fast_ns": worst["fast", "min"],
    }


def main(arguments):
    if len(arguments) != 3:
        print("usage: flow_figures.py REPORTS_DIR RESULTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
