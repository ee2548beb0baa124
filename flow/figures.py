#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# figures.py  routing and slack figures of the flow's run
# ---------------------------------------------------------------------------
"""Prints the flow bench's figures from the detailed router's log, its DRC
report and the per-corner slack report that flow/slack.tcl writes. Any input
that is missing or cannot be read exits non-zero."""

import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?)$")


class FigureError(Exception):
    pass


def route_violations(log_text, drc_text):
    """Routing violations: the router's last DRC count, which its DRC report
    must repeat, plus the last antenna check's net violations."""
    if ROUTE_DONE not in log_text:
        raise FigureError("detailed routing did not complete")
    counts = DRC_COUNT.findall(log_text)
    if not counts:
        raise FigureError("no DRC count in the routing log")
    drc = int(counts[-1])
    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type"))
    if markers != drc:
        raise FigureError(f"DRC report holds {markers} violations, the log {drc}")
    antenna = ANTENNA.findall(log_text)
    if not antenna:
        raise FigureError("no antenna check in the routing log")
    return drc, int(antenna[-1])


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} for both library corners."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK.match(line.strip())
        if not match:
            raise FigureError(f"unread slack line: {line!r}")
        corner, check, value = match.groups()
        if check in slacks.setdefault(corner, {}):
            raise FigureError(f"{corner} {check} given twice")
        slacks[corner][check] = float(value)
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise FigureError(f"no {check} slack at the {corner} corner")
    extra = set(slacks) - set(CORNERS)
    if extra:
        raise FigureError(f"unknown corners {sorted(extra)}")
    return slacks


def figures(log_text, drc_text, slack_text):
    drc, antenna = route_violations(log_text, drc_text)
    slacks = corner_slacks(slack_text)
    lines = [
        f"route_violations = {drc + antenna}",
        f"drc_violations = {drc}",
        f"antenna_violations = {antenna}",
        f"setup_slack_ns = {min(slacks[c]['setup'] for c in CORNERS):.4f}",
        f"hold_slack_ns = {min(slacks[c]['hold'] for c in CORNERS):.4f}",
    ]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True, type=pathlib.Path)
    parser.add_argument("--drc", required=True, type=pathlib.Path)
    parser.add_argument("--slack", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        texts = [path.read_text() for path in (args.route_log, args.drc, args.slack)]
        lines = figures(*texts)
    except (OSError, FigureError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
