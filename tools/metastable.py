#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# metastable.py  a latch's metastable line from ngspice trajectories
# ---------------------------------------------------------------------------
"""A latch's metastable line from ngspice trajectories.

The metastable line is the set of start points (LP, LN) from which the
enabled latch, its inputs equal, runs into its metastable point; it separates
the starts that end with LP at the high rail from those that end with LN there
("Precise Final State Determination of Mismatched CMOS Latches", Van Noije,
Liu and Navarro, IEEE JSSC 1995, Section III-A). Axes: LP is the abscissa and
the line is written

    LN = slope * LP + intercept

so that starts below it (LN lower) end with LP high. It crosses the bisector
LP = LN at LP = intercept / (1 - slope), the metastable point of a latch whose
halves match.

Input: trajectories as ngspice's wrdata writes them with wr_vecnames,
wr_singlescale and appendwrite, one block a run, each opening with a header
that names its columns (time, v(lp), v(ln), in any order). The first row of a
block is its start point and its last row its end, which must lie at the
rails: |LP - LN| above half the supply.

The starts come in columns of equal LP. In each column the outcome must turn
once along LN; the line's point is the midpoint of the two closest starts that
end at opposite rails, and its uncertainty is half their distance. A column
whose starts all end at one rail gives no point; one that turns more than once
is an error. The line is the least-squares fit through the points; the
separatrix is straight only near the metastable point, so with a window W the
fit is repeated through the points within W of its own crossing with the
bisector until that crossing stays put. How far a start lies from the
separatrix is read from the turning points themselves, interpolated along LP.

    python3 tools/metastable.py fit TRAJ [--vdd 1.8] [--window W]
    python3 tools/metastable.py record --eq RUN --rail RUN --out-dir doc ...

`fit` prints slope, intercept, the crossing with the bisector, the number of
points and the largest residual. `record` reads the run folders of both
latches (metastable_traj.txt and run.log, as benches/metastable_body.sp leaves
them), and writes doc/metastable_points.csv, doc/metastable_lines.csv,
doc/metastable_offset.csv and doc/metastable.md.
"""

import argparse
import csv
import datetime
import math
import re
import sys
from pathlib import Path

import numpy as np

# columns of a trajectory block, by the names ngspice writes
NAMES = {"time": "time", "v(lp)": "lp", "lp": "lp", "v(ln)": "ln", "ln": "ln"}
# two starts are in one column when their LP agree within this, V
COLUMN_TOL = 1e-6
# a trajectory ends at a rail when |LP - LN| exceeds this fraction of the supply
RAIL_FRACTION = 0.5
MIN_POINTS = 3


class MetastableError(Exception):
    pass


# ------------------------------ trajectories -------------------------------

def read_trajectories(text):
    """Blocks of (time, lp, ln) rows, in the order of the file."""
    blocks = []
    order = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not _is_number(fields[0]):
            names = [NAMES.get(f.lower()) for f in fields]
            if None in names or sorted(names) != ["ln", "lp", "time"]:
                raise MetastableError(f"line {number}: header {line.strip()!r} does not name time, v(lp) and v(ln)")
            order = names
            blocks.append([])
            continue
        if order is None:
            raise MetastableError(f"line {number}: data before a header")
        if len(fields) != 3 or not all(_is_number(f) for f in fields):
            raise MetastableError(f"line {number}: {line.strip()!r} is not three numbers")
        row = dict(zip(order, (float(f) for f in fields)))
        blocks[-1].append((row["time"], row["lp"], row["ln"]))
    if not blocks:
        raise MetastableError("no trajectory")
    arrays = []
    for index, block in enumerate(blocks):
        if len(block) < 2:
            raise MetastableError(f"trajectory {index + 1} has fewer than two rows")
        array = np.array(block)
        if not np.all(np.isfinite(array)):
            raise MetastableError(f"trajectory {index + 1} holds a value that is not finite")
        if np.any(np.diff(array[:, 0]) <= 0):
            raise MetastableError(f"trajectory {index + 1}: time does not rise")
        arrays.append(array)
    return arrays


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def outcome(trajectory, vdd):
    """+1 when the run ends with LP at the high rail, -1 with LN there."""
    split = trajectory[-1, 1] - trajectory[-1, 2]
    if abs(split) < RAIL_FRACTION * vdd:
        raise MetastableError(
            f"the trajectory from LP = {trajectory[0, 1]:.6g}, LN = {trajectory[0, 2]:.6g} V "
            f"ends at LP - LN = {split:.4g} V, not at the rails")
    return 1 if split > 0 else -1


# --------------------------------- the line --------------------------------

def boundary_points(starts, outcomes):
    """(LP, LN, half gap) where each column's outcome turns, sorted by LP."""
    starts = np.asarray(starts, dtype=float)
    outcomes = np.asarray(outcomes)
    columns = []
    for index in np.argsort(starts[:, 0], kind="stable"):
        if columns and abs(starts[index, 0] - starts[columns[-1][0], 0]) <= COLUMN_TOL:
            columns[-1].append(index)
        else:
            columns.append([index])
    points = []
    for column in columns:
        column = sorted(column, key=lambda i: starts[i, 1])
        sides = [outcomes[i] for i in column]
        turns = [k for k in range(len(column) - 1) if sides[k] != sides[k + 1]]
        lp = starts[column[0], 0]
        if len(turns) > 1:
            raise MetastableError(f"the column LP = {lp:.6g} V turns {len(turns)} times along LN")
        if not turns:
            continue
        below, above = column[turns[0]], column[turns[0] + 1]
        if sides[turns[0]] != 1:
            raise MetastableError(
                f"the column LP = {lp:.6g} V ends with LN high below the line: LP and LN swapped?")
        low, high = starts[below, 1], starts[above, 1]
        points.append((lp, (low + high) / 2, (high - low) / 2))
    return np.array(points).reshape(-1, 3)


def fit_line(points):
    """slope, intercept and the largest residual (V) of LN = slope*LP + intercept."""
    points = np.asarray(points, dtype=float)
    if len(points) < MIN_POINTS or len(np.unique(points[:, 0])) < MIN_POINTS:
        raise MetastableError(f"{len(points)} points on the line, fewer than {MIN_POINTS} columns")
    slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
    residual = points[:, 1] - (slope * points[:, 0] + intercept)
    return float(slope), float(intercept), float(np.max(np.abs(residual)))


def fit_near_crossing(points, window=None):
    """fit_line through the points within window (V) of the line's own
    crossing with the bisector, repeated until the crossing stays put; all
    points without a window. Returns slope, intercept, residual, points used."""
    points = np.asarray(points, dtype=float)
    slope, intercept, residual = fit_line(points)
    used = len(points)
    if window is None:
        return slope, intercept, residual, used
    crossing = bisector_crossing(slope, intercept)
    for _ in range(20):
        if crossing is None:
            raise MetastableError("the line runs parallel to the bisector: no crossing to centre a window on")
        near = points[np.abs(points[:, 0] - crossing) <= window]
        slope, intercept, residual = fit_line(near)
        used = len(near)
        previous, crossing = crossing, bisector_crossing(slope, intercept)
        if crossing is not None and abs(crossing - previous) < 1e-7:
            return slope, intercept, residual, used
    raise MetastableError("the windowed fit does not settle on one crossing")


def separatrix_at(points, lp):
    """LN of the turning points at lp, interpolated; beyond the outer columns
    extrapolated from the outer pair by at most one column spacing."""
    points = np.asarray(points, dtype=float)
    if len(points) < 2:
        raise MetastableError("fewer than two turning points")
    lps, lns = points[:, 0], points[:, 1]
    if lps[0] <= lp <= lps[-1]:
        return float(np.interp(lp, lps, lns))
    pair = slice(0, 2) if lp < lps[0] else slice(-2, None)
    spacing = lps[pair][1] - lps[pair][0]
    if min(abs(lp - lps[0]), abs(lp - lps[-1])) > spacing:
        raise MetastableError(f"LP = {lp:.4g} V lies more than a column beyond the turning points")
    slope = (lns[pair][1] - lns[pair][0]) / spacing
    return float(lns[pair][0] + slope * (lp - lps[pair][0]))


def bisector_crossing(slope, intercept):
    """LP = LN where the line crosses the bisector; None for a parallel line."""
    if abs(1 - slope) < 1e-9:
        return None
    return intercept / (1 - slope)


def distance_ln(slope, intercept, lp, ln):
    """How far (LP, LN) lies above the line along LN, V."""
    return ln - (slope * lp + intercept)


def fit_file(path, vdd, window=None):
    """The line of one trajectory file: a dict of its figures."""
    text = _read(path)
    trajectories = read_trajectories(text)
    starts = [(t[0, 1], t[0, 2]) for t in trajectories]
    outcomes = [outcome(t, vdd) for t in trajectories]
    points = boundary_points(starts, outcomes)
    slope, intercept, residual, used = fit_near_crossing(points, window)
    return {
        "used": used,
        "slope": slope,
        "intercept": intercept,
        "crossing": bisector_crossing(slope, intercept),
        "residual": residual,
        "points": points,
        "runs": len(trajectories),
    }


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MetastableError(f"{path}: no such file")
    return path.read_text()


# --------------------------------- run logs --------------------------------

START = re.compile(r"^metastable_start\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
OFFSET = re.compile(r"^metastable_offset\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
CM = re.compile(r"^metastable_cm_v\s*=\s*(\S+)\s*$", re.M)
LOAD_CASES = [(10, 10), (10, 20), (20, 10), (10, 30), (30, 10)]
STATES = ("found", "above", "below", "undecided")


def parse_log(text):
    """The common mode, the start points and the offsets that a run printed."""
    found = CM.findall(text)
    if len(found) != 1 or not _is_number(found[0]):
        raise MetastableError("no single metastable_cm_v line")
    starts, offsets = {}, {}
    for match in START.finditer(text):
        if not all(_is_number(f) for f in match.groups()):
            raise MetastableError(f"unreadable start line {match.group(0)!r}")
        cp, cn, lp, ln = (float(f) for f in match.groups())
        starts[(round(cp), round(cn))] = (lp, ln)
    for match in OFFSET.finditer(text):
        cp, cn, state, value = match.groups()
        if state not in STATES or not (_is_number(cp) and _is_number(cn) and _is_number(value)):
            raise MetastableError(f"unreadable offset line {match.group(0)!r}")
        offsets[(round(float(cp)), round(float(cn)))] = (state, float(value))
    for case in LOAD_CASES:
        if case not in starts or case not in offsets:
            raise MetastableError(f"loads {case[0]}/{case[1]} fF: no start or offset line")
    return float(found[0]), starts, offsets


def offset_text(state, value):
    """An offset as a table reads it: a number, a bound, or undecided."""
    if state == "found":
        return f"{value:+.2f}"
    if state == "above":
        return f"> +{abs(value):.0f} (beyond the bench's range)"
    if state == "below":
        return f"< -{abs(value):.0f} (beyond the bench's range)"
    return "undecided"


# ---------------------------------- record ---------------------------------

LATCHES = [("eq_latch", "equalized"), ("eq_latch_rail", "rail-precharged twin")]


def record(args):
    runs = {"eq_latch": Path(args.eq), "eq_latch_rail": Path(args.rail)}
    out = Path(args.out_dir)
    fits, logs = {}, {}
    for cell, _ in LATCHES:
        fits[cell] = fit_file(runs[cell] / "metastable_traj.txt", args.vdd, args.window)
        logs[cell] = parse_log(_read(runs[cell] / "run.log"))
    generated = "# generated by tools/metastable.py record (make metastable), schematic, tt"

    with open(out / "metastable_points.csv", "w", newline="") as handle:
        handle.write(generated + "\n")
        writer = csv.writer(handle)
        writer.writerow(["latch", "lp_v", "ln_v", "half_gap_mv"])
        for cell, _ in LATCHES:
            for lp, ln, gap in fits[cell]["points"]:
                writer.writerow([cell, f"{lp:.4f}", f"{ln:.6f}", f"{gap * 1000:.3f}"])

    with open(out / "metastable_lines.csv", "w", newline="") as handle:
        handle.write(generated + "\n")
        writer = csv.writer(handle)
        writer.writerow(["latch", "slope", "intercept_v", "crossing_v", "residual_mv", "window_v",
                         "start_lp_v", "start_ln_v", "start_above_line_mv", "start_above_turns_mv"])
        for cell, _ in LATCHES:
            fit = fits[cell]
            lp, ln = logs[cell][1][(10, 20)]
            writer.writerow([cell, f"{fit['slope']:.4f}", f"{fit['intercept']:.4f}",
                             _maybe(fit["crossing"], "{:.4f}"), f"{fit['residual'] * 1000:.2f}",
                             f"{args.window:.3f}", f"{lp:.4f}", f"{ln:.4f}",
                             f"{distance_ln(fit['slope'], fit['intercept'], lp, ln) * 1000:.2f}",
                             f"{(ln - separatrix_at(fit['points'], lp)) * 1000:.2f}"])

    with open(out / "metastable_offset.csv", "w", newline="") as handle:
        handle.write(generated + "\n")
        writer = csv.writer(handle)
        writer.writerow(["latch", "cp_ff", "cn_ff", "ratio_cn_cp", "state", "offset_mv",
                         "start_lp_v", "start_ln_v"])
        for cell, _ in LATCHES:
            _, starts, offsets = logs[cell]
            for case in LOAD_CASES:
                state, value = offsets[case]
                lp, ln = starts[case]
                writer.writerow([cell, case[0], case[1], f"{case[1] / case[0]:.4f}", state,
                                 f"{value:.3f}", f"{lp:.4f}", f"{ln:.4f}"])

    (out / "metastable.md").write_text(markdown(args, fits, logs))


def _maybe(value, form):
    return "none" if value is None else form.format(value)


def markdown(args, fits, logs):
    date = args.date or datetime.date.today().isoformat()
    lines = [
        "# Metastable line and load-ratio offset",
        "",
        "Generated by `tools/metastable.py record`, run by `make metastable`; do not edit.",
        "",
        f"Run on {date} by `{args.command}`: `{args.run}` (schematic netlists, tt, 1.8 V, 27 C).",
        "",
    ]
    for when, path in zip(("before", "after"), args.state or []):
        state = _read(path)
        lines.append(f"Commit, changed sources and netlist digest {when} the run: `{' '.join(state.split())}`")
        lines.append("")
    if args.times:
        user = system = wall = 0.0
        for path in args.times:
            fields = _read(path).split()
            if len(fields) < 3 or not all(_is_number(f) for f in fields[-3:]):
                raise MetastableError(f"{path}: not a time record")
            u, s, w = (float(f) for f in fields[-3:])
            user, system, wall = user + u, system + s, wall + w
        lines += [f"CPU: {(user + system) / 60:.1f} minutes ({user:.0f} s user, {system:.0f} s system) "
                  f"over {wall / 60:.1f} minutes of wall time, both benches on 2 cores.", ""]
    lines += [
        "Each latch alone (benches/metastable_eq.sp, benches/metastable_rail.sp, body",
        "benches/metastable_body.sp), its injection inputs OP and ON from ideal sources at",
        f"preamp2's output common mode ({logs['eq_latch'][0]:.3f} V, from the two gain stages, the",
        "second unloaded, at 0.32 V inputs), each beside its own eq_pulse, no SR stage.",
        "",
        "## Metastable line, latch loads 10/20 fF (LP/LN)",
        "",
        "EN held high and OP = ON; LP and LN forced to each start point through the operating",
        "point and released 1 ps into the run; each run ends at a rail. In each column of LP",
        "(0.2 to 1.8 V, 0.1 V apart) a 0.1 V grid of LN and then an 8-step bisection find where",
        "the outcome turns (the separatrix). The separatrix is straight only near the",
        f"metastable point, so the line LN = slope x LP + intercept is fitted through the turning",
        f"points within {args.window:g} V of its own crossing with LP = LN (tools/metastable.py).",
        "The start is where a decision begins at zero input: 250 ps before EQ falls (equalized",
        "latch), EN's rise out of the VDD precharge (twin). A start's distance from the",
        "separatrix is read from the turning points, interpolated at the start's LP.",
        "",
        "| latch | runs | turning points (fitted) | slope | intercept (V) | crossing LP = LN (V) | largest residual (mV) | start LP, LN (V) | start above the separatrix (mV) | above the fitted line (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, name in LATCHES:
        fit = fits[cell]
        lp, ln = logs[cell][1][(10, 20)]
        gap = max(fit["points"][:, 2]) * 1000
        lines.append(
            f"| {cell} ({name}) | {fit['runs']} | {len(fit['points'])} ({fit['used']}) | "
            f"{fit['slope']:.4f} | {fit['intercept']:+.4f} | {_maybe(fit['crossing'], '{:.4f}')} | "
            f"{fit['residual'] * 1000:.2f} | {lp:.4f}, {ln:.4f} | "
            f"{(ln - separatrix_at(fit['points'], lp)) * 1000:+.1f} | "
            f"{distance_ln(fit['slope'], fit['intercept'], lp, ln) * 1000:+.1f} |")
    lines += [
        "",
        f"Each turning point lies within {gap:.2f} mV (half the last bisection step) of the turn.",
        "",
        "## Offset against the latch load ratio",
        "",
        "Trip of the ideal differential input OP - ON (mV, at the latch's injection inputs,",
        "not referred to the comparator's input) from one EN edge out of the precharge, by",
        "bisection within the bench's +-200 mV (13 steps, so a trip is the midpoint of a",
        "0.049 mV bracket); positive means OP must exceed ON for LP to win. A trip beyond that",
        "range is given as a bound. The start points are read at zero input.",
        "",
        "| loads LP/LN (fF) | " + " | ".join(f"{cell} (mV)" for cell, _ in LATCHES)
        + " | " + " | ".join(f"{cell} start LP, LN (V)" for cell, _ in LATCHES) + " |",
        "|---|---|---|---|---|",
    ]
    for case in LOAD_CASES:
        cells = [offset_text(*logs[cell][2][case]) for cell, _ in LATCHES]
        starts = [", ".join(f"{v:.4f}" for v in logs[cell][1][case]) for cell, _ in LATCHES]
        lines.append(f"| {case[0]}/{case[1]} | " + " | ".join(cells) + " | " + " | ".join(starts) + " |")
    lines += [
        "",
        "Figures: doc/metastable_lines.png, doc/metastable_offset.png (tools/plots.py, from the",
        "CSV files beside them).",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------- main ----------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command_name", required=True)
    fit = sub.add_parser("fit", help="fit one trajectory file")
    fit.add_argument("trajectories")
    fit.add_argument("--vdd", type=float, default=1.8)
    fit.add_argument("--window", type=float, help="fit near the crossing only, V")
    rec = sub.add_parser("record", help="fit both latches and write the records")
    rec.add_argument("--eq", required=True, help="run folder of metastable_eq")
    rec.add_argument("--rail", required=True, help="run folder of metastable_rail")
    rec.add_argument("--out-dir", required=True)
    rec.add_argument("--vdd", type=float, default=1.8)
    rec.add_argument("--window", type=float, default=0.2,
                     help="fit through the turning points within this of the crossing, V")
    rec.add_argument("--command", required=True, help="the command that made the runs")
    rec.add_argument("--run", required=True, help="the signoff sim command")
    rec.add_argument("--times", nargs="*", help="/usr/bin/time records (user system wall)")
    rec.add_argument("--state", nargs="*", help="source state files before and after")
    rec.add_argument("--date", help="date of the run, default today")
    args = parser.parse_args(argv)
    try:
        if args.command_name == "fit":
            result = fit_file(args.trajectories, args.vdd, args.window)
            print(f"metastable_slope = {result['slope']:.6g}")
            print(f"metastable_intercept_v = {result['intercept']:.6g}")
            crossing = result["crossing"]
            print(f"metastable_crossing_v = {'none' if crossing is None else f'{crossing:.6g}'}")
            print(f"metastable_points = {len(result['points'])}")
            print(f"metastable_points_fitted = {result['used']}")
            print(f"metastable_residual_mv = {result['residual'] * 1000:.4g}")
        else:
            record(args)
    except MetastableError as error:
        print(f"metastable.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
