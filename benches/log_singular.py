# ---------------------------------------------------------------------------
# log_singular.py  count singular-matrix reports in a run log
# ---------------------------------------------------------------------------
"""Prints singular_lines = N for the ngspice log in $SIGNOFF_DIR (or the path given)."""

import os
import re
import sys
from pathlib import Path

# a log that ran a transient carries both
SIGNS = ("Circuit:", "No. of Data Rows")


def singular_lines(text):
    if not all(sign in text for sign in SIGNS):
        raise ValueError("not the log of a finished ngspice transient")
    return sum(1 for line in text.splitlines() if re.search(r"singular", line, re.IGNORECASE))


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("log_singular: no log given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        count = singular_lines(path.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"log_singular: {path}: {error}", file=sys.stderr)
        return 1
    print(f"singular_lines = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
