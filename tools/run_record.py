#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_record  source state of a run outside CI, for its record
# ---------------------------------------------------------------------------
"""The commit, changed sources and netlist digests that the Makefile writes
before and after a run outside CI, read for the record in doc/."""

import re


class RecordError(Exception):
    pass


def read_state(paths):
    """(text, changed) from the files that the Makefile wrote before and after the runs: the
    commit on the first line of the first, `git status --porcelain` lines of changed sources,
    and a line "netlists DIGEST" in each. changed: the netlists differ after the runs."""
    if not paths:
        return "a source state not recorded", False
    digests, lines = [], []
    for number, path in enumerate(paths):
        try:
            with open(path) as handle:
                these = [line.rstrip("\n") for line in handle if line.strip()]
        except OSError as error:
            raise RecordError(f"cannot read {path}: {error.strerror}")
        digest = [line.split()[1] for line in these if re.fullmatch(r"netlists [0-9a-f]{12}", line)]
        if len(digest) != 1:
            raise RecordError(f"{path} holds no netlist digest")
        digests.append(digest[0])
        if number == 0:
            lines = [line for line in these if not line.startswith("netlists ")]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise RecordError(f"{paths[0]} does not start with a commit")
    files = sorted(line[3:] for line in lines[1:])
    text = (f"commit {lines[0].strip()}"
            + (f" with uncommitted changes to {', '.join(files)}" if files
               else " with no uncommitted change to the sources")
            + f" (netlist digest {digests[0]})")
    return text, len(set(digests)) > 1
