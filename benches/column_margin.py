#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column_margin  codes and signed trial margins at the comparator inputs
# ---------------------------------------------------------------------------
"""Reads the table that a column deck writes, as benches/codes.py does, and
prints the codes and wrong_codes as that script does, then the signed margin
of every decision and the worst of them.

    column_margin.py [TABLE]   default: $SIGNOFF_DIR/column_codes.txt

A decision's margin is V(CL) - V(RL) (the comparator's INP - INN) where EN
crosses half its swing, with the sign that gives the right bit: positive when
the count is at least the trial code (CL above RL, DOUT 1), negative
otherwise. A negative margin is a trial whose input difference points to the
wrong bit. The trials follow from each code as sar_ctrl makes them: 16 first,
then, below 16, a binary search of 8, 4, 2, 1 on the bits already decided.

Printed: a comment line for each conversion, trial_margin_mv (the worst
margin of the run, in mV) and margin_unmeasured (conversions whose trials
could not be matched to their enable pulses). A missing, short or garbled
table, or one with no enable pulse, exits non-zero.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
import column_sequence  # noqa: E402

COLUMNS = {
    "valid": codes.COLUMNS["valid"],
    "enable": codes.COLUMNS["enable"],
    "inp": "v(xcolumn.cl)",
    "inn": "v(xcolumn.rl)",
}


def trials(code):
    """Trial codes of the decisions that give code, in order."""
    if code == 16:
        return [16]
    return [16] + [(code >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in (3, 2, 1, 0)]


def crossings(time, values, threshold):
    """Times at which values rises through threshold, interpolated."""
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < threshold <= values[i]:
            share = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def value_at(time, values, when):
    """values at when, interpolated between the grid points around it."""
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return values[i - 1] + share * (values[i] - values[i - 1])
    return None


def decisions(table):
    """[(EN rise times)] for each conversion, in VALID order, as codes.py frames them."""
    time, valid, enable = table["time"], table[COLUMNS["valid"]], table[COLUMNS["enable"]]
    for name in (COLUMNS["inp"], COLUMNS["inn"]):
        if name not in table:
            raise codes.TableError(f"the table lacks the column {name}")
    valid_threshold = min(valid) + (max(valid) - min(valid)) / 2
    swing = max(enable) - min(enable)
    if swing < codes.MIN_SWING:
        raise codes.TableError(f"EN swings {swing:.3f} V: no decision")
    rises = crossings(time, enable, min(enable) + swing / 2)
    return [[t for t in rises if when - codes.FRAME < t < when]
            for when in codes.rising(time, valid, valid_threshold)]


def margins(table, expected):
    """[(conversion, count, [(trial, margin volts)] or None)] for each conversion."""
    found = codes.conversions(table)
    times = decisions(table)
    time, inp, inn = table["time"], table[COLUMNS["inp"]], table[COLUMNS["inn"]]
    result = []
    for number, ((code, _), rises) in enumerate(zip(found, times)):
        count = expected[number] if number < len(expected) else None
        if code is None or count is None or len(rises) != len(trials(code)):
            result.append((number, count, None))
            continue
        pairs = []
        for trial, when in zip(trials(code), rises):
            difference = value_at(time, inp, when) - value_at(time, inn, when)
            pairs.append((trial, difference if count >= trial else -difference))
        result.append((number, count, pairs))
    return result


def report(measured):
    """Lines to print, the worst margin in volts (None if none) and the unmeasured count."""
    lines, worst, unmeasured = [], None, 0
    for number, count, pairs in measured:
        if pairs is None:
            unmeasured += 1
            lines.append(f"* margin {number:2d}: count {count if count is not None else '-'}, "
                         "trials not matched to enable pulses")
            continue
        text = ", ".join(f"{trial}: {margin * 1e3:+.2f}" for trial, margin in pairs)
        lines.append(f"* margin {number:2d}: count {count:2d}, trial: mV  {text}")
        for _, margin in pairs:
            if worst is None or margin < worst:
                worst = margin
    if worst is not None:
        lines.append(f"trial_margin_mv = {worst * 1e3:.3f}")
    lines.append(f"margin_unmeasured = {unmeasured}")
    return lines, worst, unmeasured


def main(argv):
    path = codes.table_path(argv, "column_margin", __doc__)
    if path is None:
        return 2
    expected = column_sequence.expected_codes(column_sequence.column_sequence())
    try:
        table = codes.read_table(path)
        found = codes.conversions(table)
        measured = margins(table, expected)
    except codes.TableError as error:
        print(f"column_margin: {error}", file=sys.stderr)
        return 1
    code_lines, _ = codes.report(found, expected)
    margin_lines, worst, _ = report(measured)
    print("\n".join(code_lines + margin_lines))
    if worst is None:
        print("column_margin: no decision could be measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
