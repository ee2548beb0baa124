#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings_table  block figures at the corner crossings, as markdown
# ---------------------------------------------------------------------------
"""Writes doc/crossings.md from the values that `signoff sim` left.

    crossings_table.py CONFIG --benches "B1 B2 ..." --values V1.csv [V2.csv ...]
                       [--times T1 ...] [--command "..."]

CONFIG is the crossings configuration; its own [[corner]] entries are the
crossings, in order, and the comment lines above each one give its reason.
Rows come from CONFIG and its includes: every row whose figure belongs to one
of the benches and that has no samples. For each row and crossing the worst
value is the one farthest outside (or nearest) the row's limits. A value
printed at another temperature than its crossing's is an error. A row with no
value at a crossing is shown as missed. A missing or garbled values file or
state file, or a crossing with no value at all, exits non-zero with nothing
written; netlists that changed during the runs are written down, and exit 1.
"""

import argparse
import csv
import datetime
import re
import sys
import tomllib

from run_record import RecordError, read_state



CHANGED = ("The netlists in build/xschem changed while the runs went on: the figures may mix two "
           "states of the cells, and the runs must be made again.")


# --------------------------------- inputs ----------------------------------

def load_config(path, seen=None):
    """(rows, corners) of path and its includes, in file order."""
    seen = seen or set()
    if path in seen:
        raise RecordError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    includes = data.get("include", [])
    rows, corners = [], []
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(included, seen)
        rows += more_rows
        corners += more_corners
    return rows + data.get("spec", []), corners + data.get("corner", [])


def own_corners(path):
    """[(corner table, reason)] of path itself, the reason from the comments above each."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    reasons, comment = [], []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if text.startswith("#"):
                comment.append(text.lstrip("#").strip())
            elif text == "[[corner]]":
                reasons.append(" ".join(part for part in comment if part))
                comment = []
            elif text:
                comment = []
    if not corners:
        raise RecordError(f"{path} defines no corner of its own")
    return list(zip(corners, reasons))


def read_values(paths):
    """[(row, corner, temp or None, value, netlist)] from signoff's values.csv files."""
    found = []
    for path in paths:
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error.strerror}")
        for number, record in enumerate(records, start=2):
            try:
                where = record["where"].split()
                value = float(record["value"])
                row, netlist = record["row"], record["netlist"]
            except (KeyError, AttributeError, TypeError, ValueError, IndexError):
                raise RecordError(f"{path}, line {number}: not a row, where, value and netlist")
            temp = None
            for word in where[1:]:
                if word.startswith("temp="):
                    temp = float(word[len("temp="):])
            found.append((row, where[0], temp, value, netlist))
    return found


# -------------------------------- judging ----------------------------------

def excess(row, value):
    """How far value lies outside the row's limits (negative: inside)."""
    parts = []
    if "max" in row:
        parts.append(value - row["max"])
    if "min" in row:
        parts.append(row["min"] - value)
    if not parts:
        raise RecordError(f"row {row['name']} has no limit")
    return max(parts)


def worst(row, values):
    """The value of values farthest outside the row's limits, or None."""
    return max(values, key=lambda value: excess(row, value)) if values else None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def table(rows, corners, benches, values):
    """Markdown lines of the table, the misses and the netlists seen."""
    names = [corner["name"] for corner, _ in corners]
    temps = {corner["name"]: float(corner["temp"]) for corner, _ in corners}
    for row, corner, temp, _, _ in values:
        if corner in temps and temp is not None and temp != temps[corner]:
            raise RecordError(f"row {row} at {corner} was run at {temp:g} C, not at its {temps[corner]:g} C")
    for name in names:
        if not any(corner == name for _, corner, _, _, _ in values):
            raise RecordError(f"no value at all at the crossing {name}")
    lines = ["| bench | row: figure | " + " | ".join(names) + " | limit | status |",
             "|---" * (len(names) + 4) + "|"]
    misses, netlists = [], set()
    chosen = [row for bench in benches for row in rows
              if row.get("figure", "").split(".")[0] == bench and not row.get("samples")]
    for row in chosen:
        cells, missed = [], []
        for name in names:
            here = [value for label, corner, _, value, _ in values if label == row["name"] and corner == name]
            netlists.update(netlist for label, corner, _, _, netlist in values
                            if label == row["name"] and corner == name)
            value = worst(row, here)
            if value is None:
                cells.append("no value")
                missed.append(f"{name} (no value)")
            else:
                bad = excess(row, value) > 0
                cells.append(f"{value:.4g}" + (" (missed)" if bad else ""))
                if bad:
                    missed.append(name)
        status = ("missed at " + ", ".join(missed)) if missed else "met"
        if row.get("stretch"):
            status += " (stretch)"
        if missed:
            misses.append((row, missed))
        bench, figure = row["figure"].split(".", 1)
        lines.append(f"| {bench} | {row['name']}: {figure} | " + " | ".join(cells)
                     + f" | {limit_text(row)} | {status} |")
    return lines, misses, netlists


# --------------------------------- record ----------------------------------

def cpu_minutes(paths):
    """(CPU minutes, wall minutes) summed over /usr/bin/time files of "user sys wall"."""
    cpu = wall = 0.0
    for path in paths:
        try:
            with open(path) as handle:
                user, system, elapsed = (float(word) for word in handle.read().split()[-3:])
        except (OSError, ValueError):
            raise RecordError(f"cannot read the time of a run from {path}")
        cpu += user + system
        wall += elapsed
    return cpu / 60, wall / 60


def document(args):
    rows, _ = load_config(args.config)
    corners = own_corners(args.config)
    benches = args.benches.split()
    values = read_values(args.values)
    lines, misses, netlists = table(rows, corners, benches, values)
    state, changed = read_state(args.state)
    out = ["# Corner crossings of the block benches", ""]
    out.append(f"Made on {datetime.date.today().isoformat()} by `{args.command}`, which ran:")
    out.append("")
    out += [f"    {command}" for command in args.run]
    out.append("")
    if args.views:
        out.append(f"Every figure is simulated with {args.views}, from {state}.")
    else:
        views = ", ".join(sorted(netlists)) or "none"
        out.append(f"Every figure is simulated on the {views} netlists (xschem cells with estimated "
                   f"wire loads, no extraction), from {state}.")
    if changed:
        out.append(CHANGED)
    if args.times:
        cpu, wall = cpu_minutes(args.times)
        out.append(f"The runs took {cpu:.1f} CPU minutes in {wall:.1f} minutes of wall time.")
    out += ["", "The crossings are corners that the specification's ranges allow and the locked "
            "corners do not hold:", ""]
    out.append("| crossing | process | supply | temperature | resistors, capacitors | reason |")
    out.append("|---|---|---|---|---|---|")
    for corner, reason in corners:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                   f"| {passives} | {reason} |")
    out += ["", f"Each bench ran once at each crossing ({', '.join(benches)}); the offset bench ran as a "
            "corner run, without mismatch samples. A cell shows the worst value that the bench printed "
            "there under the row's figure; rows marked stretch gate nothing.", ""]
    out += lines
    out.append("")
    if misses:
        out.append("Missed at the crossings:")
        out.append("")
        for row, where in misses:
            out.append(f"- {row['name']} ({row['figure']}, {limit_text(row)})"
                       f"{' (stretch)' if row.get('stretch') else ''}: {', '.join(where)}.")
    else:
        out.append("Every row was met at every crossing.")
    return "\n".join(out) + "\n", changed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("config")
    parser.add_argument("--benches", required=True)
    parser.add_argument("--values", nargs="+", required=True)
    parser.add_argument("--state", nargs="*", default=[],
                        help="the source state that the Makefile wrote before the runs, and after them")
    parser.add_argument("--times", nargs="*", default=[])
    parser.add_argument("--run", action="append", default=[], help="a command that made the values")
    parser.add_argument("--command", default="make crossings")
    parser.add_argument("--views", default="", help="what was simulated, when the runs' netlist labels do not say it")
    args = parser.parse_args(argv[1:])
    try:
        text, changed = document(args)
    except RecordError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if changed:
        print(f"crossings_table: {CHANGED}", file=sys.stderr)
    return 1 if changed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
