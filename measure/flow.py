import argparse
import re
import sys
from pathlib import Path

from .checks import MeasurementError, finite_number

# DETAILED ROUTER REPORT
# Each violation of drt's report starts with a 'violation type:' line and ends with its bbox line.
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:.*|congestion information:.*|comment:.*|bbox = .* on Layer \S+)$")

# ANTENNA COUNTS
# check_antennas writes its counts to the log only, and its report file is empty on a clean layout.
ANTENNA_NETS = re.compile(r"^\s*(?:\[INFO ANT-0002\] )?Found (\d+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\s*(?:\[INFO ANT-0001\] )?Found (\d+) pin violations\.$")

# OPENSTA SLACK
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def _text(path, what):
    source = Path(path)
    if not source.is_file():
        raise MeasurementError(f"{source}: no {what}")
    return source.read_text(errors="replace")


def drc_violations(path):
    """Count the violations in a DRC report of OpenROAD's detailed router.

    An empty report means a clean layout. A line that belongs to no violation,
    or a violation without exactly one bbox line, raises MeasurementError.
    """
    count = 0
    boxes = 0
    for number, line in enumerate(_text(path, "DRC report").splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count != boxes:
                raise MeasurementError(f"{path}:{number}: the violation above has no bbox")
            count += 1
        elif count and VIOLATION_DETAIL.match(line):
            if line.strip().startswith("bbox"):
                boxes += 1
                if boxes > count:
                    raise MeasurementError(f"{path}:{number}: a second bbox for one violation")
        else:
            raise MeasurementError(f"{path}:{number}: not a DRC report line: {line!r}")
    if count != boxes:
        raise MeasurementError(f"{path}: the last violation has no bbox")
    return count


def antenna_violations(path):
    """Violating nets that check_antennas counted in an openroad log.

    A pin count without a net count, or a net count with no pin count, raises
    MeasurementError, as does a report that states either twice.
    """
    text = _text(path, "antenna log")
    nets = [int(found.group(1)) for line in text.splitlines() if (found := ANTENNA_NETS.match(line))]
    pins = [int(found.group(1)) for line in text.splitlines() if (found := ANTENNA_PINS.match(line))]
    if len(nets) != 1 or len(pins) != 1:
        raise MeasurementError(f"{path}: expected one net and one pin count, found {len(nets)} and {len(pins)}")
    if (nets[0] == 0) != (pins[0] == 0):
        raise MeasurementError(f"{path}: {nets[0]} violating nets against {pins[0]} violating pins")
    return nets[0]


def worst_slack(path):
    """The worse of the setup and hold slack in a report of report_worst_slack -max and -min.

    Both lines must be present once and hold finite numbers, so a design with no
    timed path (OpenSTA prints INF) fails.
    """
    found = {}
    for number, line in enumerate(_text(path, "slack report").splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a slack line: {line!r}")
        side, value = match.groups()
        if side in found:
            raise MeasurementError(f"{path}:{number}: a second {side} slack")
        found[side] = finite_number(value, f"{side} slack in {path}")
    missing = {"max", "min"} - found.keys()
    if missing:
        raise MeasurementError(f"{path}: no {' or '.join(sorted(missing))} slack")
    return min(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("--drc", action="append", required=True, help="detailed router DRC report")
    parser.add_argument("--antenna", action="append", required=True, help="openroad log of check_antennas")
    parser.add_argument("--slow", required=True, help="slack report at the slow corner")
    parser.add_argument("--fast", required=True, help="slack report at the fast corner")
    arguments = parser.parse_args(argv)

    try:
        violations = sum(drc_violations(path) for path in arguments.drc)
        violations += sum(antenna_violations(path) for path in arguments.antenna)
        slow = worst_slack(arguments.slow)
        fast = worst_slack(arguments.fast)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
