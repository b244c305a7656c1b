"""Flow figures of the trim search logic."""
import argparse
import json
import re
import sys

CHECKS = ("setup", "hold")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"no {what} ({path}): {error.strerror}")


def count_drc_violations(text):
    point = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"
    detail = re.compile(rf"srcs:.*|bbox = {point} - {point} on Layer \S+")
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if re.fullmatch(r"violation type: \S.*", line):
            count += 1
        elif not (line.strip() == "" or detail.fullmatch(line.strip())):
            raise FlowReportError(f"unexpected line {number} in the route DRC report: {line!r}")
    return count


def route_violations(drc_path, metrics_path):
    listed = count_drc_violations(read_text(drc_path, "route DRC report"))
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON ({metrics_path}): {error}")
    counted = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FlowReportError(f"no integer {ROUTE_METRIC} in {metrics_path}")

    # Check the count against the list
    # An empty DRC report is the router's clean result, so the metric must
    # agree with it before a zero is believed.
    if counted != listed:
        raise FlowReportError(
            f"the route metrics give {counted} violations, the DRC report lists {listed}")
    return counted


def corner_slacks(text):
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        header = re.fullmatch(r"corner (\S+) (setup|hold)", stripped)
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", stripped)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowReportError(f"corner {section[0]} {section[1]} reported twice")
            slacks[section] = None
        elif stripped == "" or re.fullmatch(r"Group\s+Slack|-+", stripped):
            continue
        elif row and section:
            slack = float(row.group(2))
            current = slacks[section]
            slacks[section] = slack if current is None else min(current, slack)
        else:
            raise FlowReportError(f"unexpected line {number} in the slack report: {stripped!r}")

    # Reject a corner without paths
    for (corner, check), slack in slacks.items():
        if slack is None:
            raise FlowReportError(f"no {check} slack at corner {corner}")
    return slacks


def worst_slacks(slacks, corners):
    worst = {}
    for check in CHECKS:
        missing = [corner for corner in corners if (corner, check) not in slacks]
        if missing:
            raise FlowReportError(f"no {check} slack at corner {', '.join(missing)}")
        worst[check] = min(slacks[(corner, check)] for corner in corners)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--slack-report", required=True)
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.drc_report, args.route_metrics)
        slacks = corner_slacks(read_text(args.slack_report, "slack report"))
        worst = worst_slacks(slacks, args.corners)
    except FlowReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    # Show each corner beside the figures
    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow figures: {corner} {check} slack {slack:.3f} ns", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
