#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# transfer_table  the column's transfer (code against count) from column runs
# ---------------------------------------------------------------------------
"""Writes the transfer of the column bench, code against count at each corner,
as CSV for the datasheet, from the tables that the column deck wrote in a run
folder (`signoff run` or `signoff sim`: spec/column/CORNER/column_codes.txt).

    transfer_table.py OUT.csv --run "COMMAND" CORNER=FOLDER [CORNER=FOLDER ...]

Each conversion of the bench's sequence gives one line: corner, conversion,
count (the code that the sequence expects), code (empty if a bit was not at a
logic level) and the column voltage at the MSB decision in mV. The conversions
are read by benches/codes.py, the expected counts by benches/column_sequence.py,
so the table reads what the column row judges. The first line says how the
file was made. A missing or garbled table, a corner named twice, or a run with
more or fewer conversions than the sequence exits non-zero with nothing written.
"""

import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import codes  # noqa: E402
import column_sequence  # noqa: E402

HEADER = "corner,conversion,count,code,vcol_mv"


class TransferError(Exception):
    pass


def corner_lines(corner, folder, expected):
    """CSV lines of one corner's conversions, in order."""
    path = os.path.join(folder, "column_codes.txt")
    try:
        found = codes.conversions(codes.read_table(path))
    except codes.TableError as error:
        raise TransferError(f"{corner}: {error}") from error
    if len(found) != len(expected):
        raise TransferError(f"{corner}: {len(found)} conversions, the sequence has {len(expected)}")
    lines = []
    for number, ((code, vcol), count) in enumerate(zip(found, expected)):
        code_text = "" if code is None else str(code)
        vcol_text = "" if vcol is None else f"{vcol * 1e3:.2f}"
        lines.append(f"{corner},{number},{count},{code_text},{vcol_text}")
    return lines


def transfer(pairs, run):
    """The file's text from (corner, folder) pairs."""
    corners = [corner for corner, _ in pairs]
    if len(set(corners)) != len(corners):
        raise TransferError("a corner is named twice")
    expected = column_sequence.expected_codes(column_sequence.column_sequence())
    lines = [f"# written by tools/transfer_table.py from: {run}", HEADER]
    for corner, folder in pairs:
        lines += corner_lines(corner, folder, expected)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help="the command that made the run folders")
    parser.add_argument("corners", nargs="+", metavar="CORNER=FOLDER")
    args = parser.parse_args(argv[1:])
    pairs = []
    for item in args.corners:
        corner, sep, folder = item.partition("=")
        if not sep or not corner or not folder:
            print(f"transfer_table: expected CORNER=FOLDER, got {item!r}", file=sys.stderr)
            return 2
        pairs.append((corner, folder))
    try:
        text = transfer(pairs, args.run)
    except TransferError as error:
        print(f"transfer_table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
