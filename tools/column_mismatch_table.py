#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column_mismatch_table  wrong codes and trial margins of mismatch samples
# ---------------------------------------------------------------------------
"""Reads the post-script output of each mismatch sample of the column_margin
bench and writes doc/column_mismatch.md.

    column_mismatch_table.py RUNS --samples N [--times T] [--run "..."] [--command "..."]

RUNS is the bench's folder of runs (OUT/spec/column_margin); each sample is a
folder CORNER_sample_K holding post.log with wrong_codes, trial_margin_mv and
margin_unmeasured. A sample whose post.log lacks them is recorded as a failed
run, and the script then exits 1 after writing. A missing folder, a count of
samples other than N, a garbled figure or state file exits 1 with nothing
written. Netlists that changed during the runs are written down, and exit 1.
"""

import argparse
import datetime
import math
import os
import re
import statistics
import sys

from run_record import RecordError, read_state

FIGURES = ("wrong_codes", "trial_margin_mv", "margin_unmeasured")
WRONG = re.compile(r"^\* conversion\s+(\d+): expected\s+(\S+), code\s+(\S+)\s+WRONG")



CHANGED = ("The netlists in build/xschem changed while the runs went on: the figures may mix two "
           "states of the cells, and the runs must be made again.")


def read_sample(path):
    """{figure: value, 'wrong': [(conversion, expected, code)]} or None if the run left no figures."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        return None
    found = {"wrong": []}
    for line in lines:
        match = WRONG.match(line)
        if match:
            found["wrong"].append(match.groups())
        name, _, value = line.partition("=")
        if name.strip() in FIGURES and _:
            try:
                number = float(value)
            except ValueError:
                raise RecordError(f"{path}: {line.strip()!r} is not a number")
            if math.isnan(number):
                raise RecordError(f"{path}: {line.strip()!r} is not a number")
            if name.strip() in found:
                raise RecordError(f"{path}: {name.strip()} printed twice")
            found[name.strip()] = number
    if not all(name in found for name in FIGURES):
        return None
    return found


def read_samples(runs, count):
    """[(sample number, result or None)] in sample order."""
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise RecordError(f"cannot read {runs}: {error.strerror}")
    numbered = []
    for name in names:
        match = re.fullmatch(r".+_sample_(\d+)", name)
        if match:
            numbered.append((int(match.group(1)), name))
    numbered.sort()
    if len(numbered) != count:
        raise RecordError(f"{runs} holds {len(numbered)} samples, not {count}")
    return [(number, read_sample(os.path.join(runs, name, "post.log"))) for number, name in numbered]


def worst_margin(samples):
    """(sample number, margin) of the smallest trial margin, or None."""
    measured = [(number, result["trial_margin_mv"]) for number, result in samples if result]
    return min(measured, key=lambda pair: pair[1]) if measured else None


def cpu_minutes(path):
    try:
        with open(path) as handle:
            user, system, elapsed = (float(word) for word in handle.read().split()[-3:])
    except (OSError, ValueError):
        raise RecordError(f"cannot read the time of the runs from {path}")
    return (user + system) / 60, elapsed / 60


def document(args, samples):
    state, changed = read_state(args.state)
    out = ["# Column mismatch samples at 1.71 V", ""]
    out.append(f"Made on {datetime.date.today().isoformat()} by `{args.command}`, which ran:")
    out += ["", *[f"    {command}" for command in args.run], ""]
    out.append("The whole column (benches/column_schematic.sp, comparator core as schematic, all "
               "cells as xschem schematics with estimated wire loads, no extraction) converted its "
               f"sequence of 22 counts in each of {len(samples)} fixed-seed mismatch samples at "
               f"typical process, 1.71 V and 27 C, from {state}.")
    if changed:
        out.append(CHANGED)
    if args.times:
        cpu, wall = cpu_minutes(args.times)
        out.append(f"The runs took {cpu:.1f} CPU minutes ({cpu / len(samples):.1f} a sample) in "
                   f"{wall:.1f} minutes of wall time.")
    out += ["", "A decision's margin is V(INP) - V(INN), that is V(CL) - V(RL), where EN crosses half "
            "its swing, signed so that it is positive when it points to the right bit; a negative "
            "margin is a decision whose inputs point to the wrong bit "
            "(benches/column_margin.py). The trial margin of a sample is its smallest. It is the "
            "difference that the array and the DAC give the comparator; the comparator's own offset and "
            "noise are not in it, and a decision goes wrong where they exceed it.", ""]
    out += ["| sample | wrong codes | trial margin, mV | unmeasured conversions | wrong conversions |",
            "|---|---|---|---|---|"]
    failed = []
    for number, result in samples:
        if result is None:
            failed.append(number)
            out.append(f"| {number} | run failed | | | |")
            continue
        wrong = "; ".join(f"{conversion}: count {expected} read {code}"
                          for conversion, expected, code in result["wrong"]) or "none"
        out.append(f"| {number} | {result['wrong_codes']:g} | {result['trial_margin_mv']:.2f} | "
                   f"{result['margin_unmeasured']:g} | {wrong} |")
    done = [(number, result) for number, result in samples if result]
    out.append("")
    if done:
        margins = [result["trial_margin_mv"] for _, result in done]
        missing = [number for number, result in done if result["wrong_codes"] > 0]
        negative = [number for number, margin in zip((n for n, _ in done), margins) if margin < 0]
        number, margin = worst_margin(samples)
        out.append(f"{len(missing)} of {len(done)} samples gave a wrong code"
                   + (f" (samples {', '.join(map(str, missing))})." if missing else "."))
        out.append(f"{len(negative)} of {len(done)} samples had a decision whose inputs pointed to the "
                   f"wrong bit. The smallest trial margin is {margin:.2f} mV (sample {number}); the "
                   f"samples' trial margins have a mean of {statistics.mean(margins):.2f} mV"
                   + (f" and a standard deviation of {statistics.stdev(margins):.2f} mV." if len(margins) > 1 else "."))
    if failed:
        out.append(f"Samples {', '.join(map(str, failed))} left no figures: their runs failed.")
    return "\n".join(out) + "\n", failed or changed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--state", nargs="*", default=[],
                        help="the source state that the Makefile wrote before the runs, and after them")
    parser.add_argument("--times")
    parser.add_argument("--run", action="append", default=[], help="a command that made the samples")
    parser.add_argument("--command", default="make column-mismatch")
    args = parser.parse_args(argv[1:])
    try:
        samples = read_samples(args.runs, args.samples)
        text, failed = document(args, samples)
    except RecordError as error:
        print(f"column_mismatch_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
