import argparse
import re
import sys
from pathlib import Path

from coralrx import MeasurementError

PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$")
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.")
CHECKS = {"max": "setup_slack_ns", "min": "hold_slack_ns"}


class FlowReportError(MeasurementError):
    pass


def path_slacks(text):
    """(corner, path type, slack) of every path in a report_checks listing."""
    paths = []
    path_type = corner = None
    for number, line in enumerate(text.splitlines(), start=1):
        if match := PATH_TYPE.match(line):
            if path_type is not None:
                raise FlowReportError(f"line {number}: path before it has no slack")
            path_type, corner = match.group(1), None
        elif match := CORNER.match(line):
            corner = match.group(1)
        elif match := SLACK.match(line):
            if path_type is None or corner is None:
                raise FlowReportError(f"line {number}: slack outside a path with a corner")
            try:
                slack = float(match.group(1))
            except ValueError:
                raise FlowReportError(f"line {number}: slack {match.group(1)!r} is not a number") from None
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowReportError(f"line {number}: slack {slack} is marked {match.group(2)}")
            paths.append((corner, path_type, slack))
            path_type = corner = None
    if path_type is not None:
        raise FlowReportError("the last path has no slack")
    return paths


def worst_slacks(text, corners):
    """Worst setup and hold slack over the corners, each with the corner that sets it."""
    worst = {}
    for corner, path_type, slack in path_slacks(text):
        if corner not in corners:
            raise FlowReportError(f"path at corner {corner}, which is not one of {corners}")
        key = (corner, path_type)
        worst[key] = min(worst.get(key, slack), slack)

    missing = [f"{path_type} at {corner}" for corner in corners for path_type in CHECKS
               if (corner, path_type) not in worst]
    if missing:
        raise FlowReportError("no path for " + ", ".join(missing))

    result = {}
    for path_type, figure in CHECKS.items():
        corner = min(corners, key=lambda name: worst[(name, path_type)])
        result[figure] = (worst[(corner, path_type)], corner)
    return result


def route_violations(text):
    """DRC count that the detailed router gives at its last iteration."""
    count = None
    finished = False
    for number, line in enumerate(text.splitlines(), start=1):
        if match := VIOLATIONS.match(line):
            if not match.group(1).isdigit():
                raise FlowReportError(f"line {number}: violation count {match.group(1)!r}")
            count = int(match.group(1))
            finished = False
        elif ROUTED.match(line):
            finished = True
    if count is None:
        raise FlowReportError("the detailed router printed no violation count")
    if not finished:
        raise FlowReportError("detailed routing did not complete after its last count")
    return count


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and router violations of the routed trim register.")
    parser.add_argument("--timing", required=True, help="report_checks listing of the routed design")
    parser.add_argument("--route", required=True, help="log of the detailed router")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)
    try:
        slacks = worst_slacks(read(args.timing), args.corners)
        violations = route_violations(read(args.route))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for figure, (slack, corner) in slacks.items():
        print(f"{figure} = {slack:.3f}")
        print(f"  worst at corner {corner}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
