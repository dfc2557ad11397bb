"""Flow figures from the timing report and the detailed router's violation report."""
import re
import sys


def read_report(path):
    slack = {}
    antenna = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"slack (slow|fast) (setup|hold) (\S+)$", line.strip())
            if match:
                slack[match[1], match[2]] = float(match[3])
            match = re.match(r"antenna nets (\d+)$", line.strip())
            if match:
                antenna = int(match[1])
    return slack, antenna


def count_route_violations(log, drc):
    # The router's last summary and its violation report must agree; we take the larger.
    summaries = []
    with open(log) as handle:
        for line in handle:
            match = re.search(r"Number of violations = (\d+)", line)
            if match:
                summaries.append(int(match[1]))
    if not summaries:
        sys.exit(f"{log}: no violation count from the detailed router")
    with open(drc) as handle:
        listed = sum(1 for line in handle if line.lower().startswith("violation type"))
    return max(summaries[-1], listed)


def main(report, route_log, drc):
    slack, antenna = read_report(report)
    wanted = [(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [f"{corner} {check}" for corner, check in wanted if (corner, check) not in slack]
    if missing or antenna is None:
        sys.exit(f"{report}: no figure for {', '.join(missing) or 'antenna nets'}")

    for corner, check in wanted:
        print(f"{check}_slack_{corner}_ns = {slack[corner, check]:.4f}")
    print(f"setup_slack_ns = {min(slack['slow', 'setup'], slack['fast', 'setup']):.4f}")
    print(f"hold_slack_ns = {min(slack['slow', 'hold'], slack['fast', 'hold']):.4f}")
    print(f"route_violations = {count_route_violations(route_log, drc) + antenna}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py REPORT_LOG ROUTE_LOG ROUTE_DRC_RPT")
    main(*sys.argv[1:])
