#!/usr/bin/env python3
"""Read the calibration logic's per-corner timing and routing checks and print their figures.

Each timing report is the output of scripts/flow_timing.tcl for one corner. The DRC report is
the detailed router's own checker run on the finished layout, which writes an empty file when
it finds nothing. The antenna report ends with the count that check_antennas returned.
"""
import argparse
import math
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
OPEN = re.compile(r"^open drivers (\d+)$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
VIOLATION = re.compile(r"^violation type: \S.*$")
DETAIL = re.compile(r"^\s+(srcs: .*|bbox = .*|congestion information: .*)$")
ANTENNA = re.compile(r"^antenna_nets (\d+)$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def corner_slacks(text, corner, path):
    """Return (setup, hold) in ns from one corner's timing report."""
    lines = text.splitlines()
    if not lines or lines[0] != f"corner {corner}":
        raise ReportError(f"{path} is not the report of corner {corner}")
    open_drivers = [int(match.group(1)) for match in map(OPEN.match, lines) if match]
    annotation = {bool(match.group(2)): int(match.group(1)) for match in map(UNANNOTATED.match, lines) if match}
    if len(open_drivers) != 1 or len(annotation) != 2:
        raise ReportError(f"{path} has no parasitic annotation summary")
    # every driver with a wire must carry the routed parasitics
    if annotation[False] != open_drivers[0] or annotation[True]:
        raise ReportError(f"{path}: {annotation[False]} drivers unannotated and {annotation[True]} "
                          f"partially, against {open_drivers[0]} left open")

    found = {}
    for line in lines:
        match = SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise ReportError(f"{path} gives the worst {kind} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{path}: unreadable {kind} slack '{value}'")
        # an unconstrained design reports an infinite or 1e30 slack
        if not math.isfinite(number) or abs(number) >= 1e6:
            raise ReportError(f"{path}: {kind} slack {value} has no constrained path")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path} has no worst {kind} slack")
    return found["max"], found["min"]


def drc_count(text, path):
    count = 0
    details = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if count and not details:
                raise ReportError(f"{path}:{number}: violation without its location")
            count += 1
            details = 0
        elif DETAIL.match(line) and count:
            details += 1
        else:
            raise ReportError(f"{path}:{number}: unexpected line '{line.strip()}'")
    if count and not details:
        raise ReportError(f"{path}: last violation without its location")
    return count


def antenna_count(text, path):
    lines = [line for line in text.splitlines() if line.strip()]
    match = ANTENNA.match(lines[-1]) if lines else None
    if not match:
        raise ReportError(f"{path} does not end with the antenna count")
    return int(match.group(1))


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got '{text}'")
    return corner, path


def figures(timing, drc, antenna):
    """Return the figures as (name, value) pairs, per corner first."""
    if not timing:
        raise ReportError("no timing report given")
    result = []
    setups = []
    holds = []
    for corner, path in timing:
        setup, hold = corner_slacks(read(path), corner, path)
        result += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
        setups.append(setup)
        holds.append(hold)
    violations = drc_count(read(drc), drc)
    antennas = antenna_count(read(antenna), antenna)
    result += [
        ("drc_violations", violations),
        ("antenna_nets", antennas),
        ("route_violations", violations + antennas),
        ("setup_slack_ns", min(setups)),
        ("hold_slack_ns", min(holds)),
    ]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", type=corner_argument, action="append", default=[],
                        metavar="CORNER=REPORT", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--antenna", required=True)
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.timing, arguments.drc, arguments.antenna)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
