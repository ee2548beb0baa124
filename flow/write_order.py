#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# write_order.py  word-line against bit-line margins of the routed logic
# ---------------------------------------------------------------------------
"""Margins of the routed write path from flow/write_order.tcl's report, in ns:
bit lines settled before the word line rises (after CLK falls), and the word
line fallen before the bit lines move again. The control takes no write at the
edge that ends a word-line pulse, so the bit lines move one period after it at
the soonest; same_edge gives the order if both happened at one edge."""

import argparse
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
NAMES = ("wwl_rise_min", "wwl_fall_max", "wbl_min", "wbl_max")
LINE = re.compile(r"^(\w+) (\w+) (-?\d+(?:\.\d+)?)$")


class OrderError(Exception):
    pass


def edges(text):
    """{corner: {name: ns}}, every name at both corners."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in NAMES:
            raise OrderError(f"unread line: {line!r}")
        if match[2] in found.setdefault(match[1], {}):
            raise OrderError(f"{match[1]} {match[2]} given twice")
        found[match[1]][match[2]] = float(match[3])
    for corner in CORNERS:
        for name in NAMES:
            if name not in found.get(corner, {}):
                raise OrderError(f"no {name} at the {corner} corner")
    return found


def margins(found, period):
    result = {}
    for corner in CORNERS:
        e = found[corner]
        result[corner] = {
            "setup": period / 2 + e["wwl_rise_min"] - e["wbl_max"],
            "hold": period + e["wbl_min"] - e["wwl_fall_max"],
            "same_edge": e["wbl_min"] - e["wwl_fall_max"],
        }
    return result


def figures(text, period):
    result = margins(edges(text), period)
    lines = []
    for kind in ("setup", "hold", "same_edge"):
        lines.append(f"write_{kind}_margin_ns = {min(result[c][kind] for c in CORNERS):.4f}")
    for corner in CORNERS:
        for kind in ("setup", "hold", "same_edge"):
            lines.append(f"write_{kind}_margin_{corner}_ns = {result[corner][kind]:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=pathlib.Path)
    parser.add_argument("--period", type=float, required=True, help="clock period, ns")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.report.read_text(), args.period)
    except (OSError, OrderError) as error:
        print(f"write order: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
