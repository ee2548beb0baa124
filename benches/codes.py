#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# codes  conversion codes of the column benches against the sequence
# ---------------------------------------------------------------------------
"""Reads the table that a column deck writes (wrdata, one time column, vector
names in the first line) and prints, for each conversion in order, the column
voltage at its MSB decision and its code, then wrong_codes.

    codes.py [TABLE]          default: $SIGNOFF_DIR/column_codes.txt

A missing, short or garbled table exits non-zero.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import column_sequence  # noqa: E402

COLUMNS = {
    "valid": "v(valid_monitor)",
    "code": ["v(code4_monitor)", "v(code3_monitor)", "v(code2_monitor)", "v(code1_monitor)", "v(code0_monitor)"],
    "enable": "v(xcolumn.en_buf)",
    "column": "v(xcolumn.cl)",
}
CODE_DELAY = 5e-9       # code bits are read this long after VALID rises
FRAME = 200e-9          # every decision of a conversion lies within one frame before VALID
MIN_SWING = 1.0         # volts a logic signal must swing to count as one


class TableError(Exception):
    pass


def read_table(path):
    """{name: [values]} with 'time' first."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise TableError(f"{path} holds no table")
    names = lines[0]
    if names[0].lower() != "time" and not names[0].startswith("time"):
        raise TableError(f"{path}: the first column is {names[0]!r}, not time")
    table = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise TableError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}, line {number}: not a number")
        if any(math.isnan(value) for value in values):
            raise TableError(f"{path}, line {number}: nan")
        for name, value in zip(names, values):
            table[name].append(value)
    time = table[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TableError(f"{path}: time does not rise")
    table["time"] = time
    wanted = [COLUMNS["valid"], COLUMNS["enable"], COLUMNS["column"], *COLUMNS["code"]]
    missing = [name for name in wanted if name not in table]
    if missing:
        raise TableError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def rising(time, values, threshold):
    return [time[i] for i in range(1, len(values)) if values[i - 1] < threshold <= values[i]]


def at_or_after(time, values, when):
    for t, value in zip(time, values):
        if t >= when:
            return value
    return None


def conversions(table):
    """[(code or None, column volts at the MSB decision or None)] in VALID order."""
    time, valid = table["time"], table[COLUMNS["valid"]]
    swing = max(valid) - min(valid)
    if swing < MIN_SWING:
        raise TableError(f"VALID swings {swing:.3f} V: no conversion finished")
    high = max(valid)
    threshold = min(valid) + swing / 2
    enable = table[COLUMNS["enable"]]
    found = []
    for when in rising(time, valid, threshold):
        bits = [at_or_after(time, table[name], when + CODE_DELAY) for name in COLUMNS["code"]]
        code = 0
        for bit in bits:
            if bit is None or 0.3 * high < bit < 0.7 * high:
                code = None
                break
            code = 2 * code + (bit > 0.5 * high)
        decisions = [t for t in rising(time, enable, threshold) if when - FRAME < t < when]
        vcol = at_or_after(time, table[COLUMNS["column"]], decisions[0]) if decisions else None
        found.append((code, vcol))
    return found


def report(found, expected):
    """Lines to print and the count of wrong codes (missing and extra conversions count)."""
    lines, wrong = [], 0
    for number in range(max(len(found), len(expected))):
        want = expected[number] if number < len(expected) else None
        code, vcol = found[number] if number < len(found) else (None, None)
        miss = code is None or code != want
        wrong += miss
        lines.append(f"* conversion {number:2d}: expected {want if want is not None else '-':>2}, "
                     f"code {code if code is not None else '-':>2}" + ("  WRONG" if miss else ""))
        if code is not None:
            lines.append(f"code = {code}")
        if vcol is not None:
            lines.append(f"vcol_mv = {vcol * 1e3:.2f}")
    lines.append(f"wrong_codes = {wrong}")
    return lines, wrong


def table_path(argv, tool, usage):
    """The column table named on the command line, else the one in $SIGNOFF_DIR."""
    if len(argv) > 2:
        print(usage, file=sys.stderr)
        return None
    if len(argv) == 2:
        return argv[1]
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], "column_codes.txt")
    print(f"{tool}: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
    return None


def main(argv):
    path = table_path(argv, "codes", __doc__)
    if path is None:
        return 2
    try:
        found = conversions(read_table(path))
    except TableError as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    lines, _ = report(found, column_sequence.expected_codes(column_sequence.column_sequence()))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
