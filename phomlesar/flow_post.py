import math
import re
import sys
from pathlib import Path

from phomlesar import codes
from phomlesar.codes import ReadError

PLATFORM = "sky130hd"
DESIGN = "sar_ctrl"
VARIANT = "base"

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\S*)$")
MARKER = re.compile(r"^\s*violation type:")


def worst_slack(text, what):
    """The worst slack of a report_checks report, in its own unit (ns)."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReadError(f"{what}: garbled slack line {line.strip()!r}")
        value = codes.parse_number(match.group(1), what)

        # the timer rounds, so -0.0000 is still a violation
        if (math.copysign(1.0, value) < 0) != (match.group(2) == "VIOLATED"):
            raise ReadError(f"{what}: slack {match.group(1)} is marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReadError(f"{what}: no timed path")
    return min(slacks)


def route_violations(log_text, drc_text):
    """Violations left by the last detailed-routing pass, counted twice: in the log and in the marker file."""
    counts = [ROUTE_COUNT.search(line.strip()) for line in log_text.splitlines()]
    counts = [match.group(1).rstrip(".") for match in counts if match]
    if not counts:
        raise ReadError("route log: no violation count")
    if not counts[-1].isdigit():
        raise ReadError(f"route log: violation count {counts[-1]!r} is not a whole number")
    logged = int(counts[-1])

    markers = sum(1 for line in drc_text.splitlines() if MARKER.match(line))
    if markers != logged:
        raise ReadError(f"route log gives {logged} violations, its marker file {markers}")
    return logged


def figures(work):
    work = Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    violations = route_violations(codes.read_text(logs / "5_2_route.log"),
                                  codes.read_text(reports / "5_route_drc.rpt"))
    return {
        "violations": violations,
        "setup_slack_ns": worst_slack(codes.read_text(reports / "7_slow_setup.rpt"), "slow setup"),
        "hold_slack_ns": worst_slack(codes.read_text(reports / "7_fast_hold.rpt"), "fast hold"),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m phomlesar.flow_post WORK", file=sys.stderr)
        return 2
    return codes.print_figures("flow_post", lambda: figures(arguments[0]))


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
