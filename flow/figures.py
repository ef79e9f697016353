import argparse
import re
import sys

GROUP = re.compile(r"^(max|min)_delay/\w+ group (\S+)$")
ENDPOINT = re.compile(r"^\S.* (-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")

# register checks on sclk and the recovery and removal checks of the test_en clear
GROUPS = ("sclk", "asynchronous")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def corner_slacks(text, name):
    """Worst max and min slack of one corner's endpoint report."""
    slacks = {}
    group = None
    for line in text.splitlines():
        header = GROUP.match(line)
        if header:
            group = header.groups()
            if group in slacks:
                raise ReportError(f"{name}: group {group[1]} is reported twice for {group[0]}")
            slacks[group] = []
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint:
            if group is None:
                raise ReportError(f"{name}: endpoint outside a path group: {line}")
            slacks[group].append(float(endpoint.group(3)))
    if not any(line.startswith("timing done at") for line in text.splitlines()):
        raise ReportError(f"{name}: the timing run did not finish")

    worst = {}
    for delay in ("max", "min"):
        for group in GROUPS:
            if not slacks.get((delay, group)):
                raise ReportError(f"{name}: no {delay} paths in group {group}")
        worst[delay] = min(value for (kind, _), values in slacks.items() if kind == delay for value in values)
    return worst


def route_violations(report, log):
    """Violation count of the detailed-route report, checked against the router's last count."""
    count = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise ReportError("the route log has no violation count")
    if int(counts[-1]) != count:
        raise ReportError(f"the route report lists {count} violations, the route log {counts[-1]}")
    return count


def figures(timing_logs, drc_report, route_log):
    corners = [corner_slacks(read(path), path) for path in timing_logs]
    if not corners:
        raise ReportError("no timing report")
    return {
        "setup_slack_ns": min(corner["max"] for corner in corners),
        "hold_slack_ns": min(corner["min"] for corner in corners),
        "route_violations": route_violations(read(drc_report), read(route_log)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed-route violation report")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("timing", nargs="+", help="endpoint report of each corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.timing, args.drc, args.route_log)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
