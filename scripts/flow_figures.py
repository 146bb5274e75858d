import argparse
import math
import pathlib
import re
import sys

CORNER = re.compile(r"^corner (\S+) liberty (\S+) rc_scale (\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class FigureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: slack is {text}, so no path was timed")
    return value


def corner_slacks(text, where="report"):
    corners = []
    slacks = {"max": [], "min": []}
    for line in text.splitlines():
        match = CORNER.match(line)
        if match:
            corners.append(match.group(1))
        match = WORST.match(line)
        if match:
            slacks[match.group(1)].append(number(match.group(2), where))
    if len(corners) != 1:
        raise FigureError(f"{where}: {len(corners)} corner lines, expected one")
    for kind, found in slacks.items():
        if len(found) != 1:
            raise FigureError(f"{where}: {len(found)} 'worst slack {kind}' lines, expected one")
    return corners[0], slacks["max"][0], slacks["min"][0]


def route_violations(text, where="route log"):
    counts = []
    for line in text.splitlines():
        match = VIOLATIONS.match(line)
        if match:
            try:
                counts.append(int(match.group(1)))
            except ValueError:
                raise FigureError(f"{where}: violation count '{match.group(1)}' is not an integer") from None
    if not counts:
        raise FigureError(f"{where}: no violation count of the detailed router")
    if ROUTED not in text:
        raise FigureError(f"{where}: the detailed router did not complete")
    return counts[-1]


def figures(reports, route_log, corners):
    setup = {}
    hold = {}
    for path in reports:
        corner, worst_setup, worst_hold = corner_slacks(read(path), str(path))
        if corner in setup:
            raise FigureError(f"{path}: corner {corner} reported twice")
        setup[corner] = worst_setup
        hold[corner] = worst_hold
    if sorted(setup) != sorted(corners):
        raise FigureError(f"corners {sorted(setup)} reported, expected {sorted(corners)}")
    return {
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "route_violations": route_violations(read(route_log), str(route_log)),
    }


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst slack and route violations of the routed sequencer")
    parser.add_argument("--route", required=True, help="log of the detailed router")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("reports", nargs="+", help="timing report of one corner each")
    args = parser.parse_args(argv)
    try:
        result = figures(args.reports, args.route, args.corners)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
