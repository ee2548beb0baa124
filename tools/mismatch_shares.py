#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_shares.py  comparator offset sigma split by device group
# ---------------------------------------------------------------------------
"""Each device group's share of the comparator's offset sigma.

Reads a corner run of the offset bench (run.sp and cells.spice, as
`signoff sim signoff/yarcol.toml offset --corner tt --samples 0` leaves them),
and reruns its signed case once as it stands and once for each group with a
1 mV source in series with the gate of the group's INP-side device. The run
keeps the sample mode's single case with the mismatch itself switched off
(mismatch_factor = 0) and a finer bisection. A group's share at the input is

    share = |trip shift / 1 mV| * A / sqrt(W * L) * sqrt(2)

with A the model's threshold coefficient; the sqrt(2) counts both devices of
the pair. Prints a Markdown table and the root-sum-square of the shares.

    python3 tools/mismatch_shares.py RUN_FOLDER [--jobs N] [--work DIR]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SOURCE_MV = 1.0

# threshold mismatch of the continuous models that signoff simulates, mV um
COEFFICIENT = {
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}

# group, cell, INP-side device, its gate net
GROUPS = [
    ("input pair", "preamp", "XMINP", "INP"),
    ("diode loads", "preamp", "XMLOADP", "OP"),
    ("cross-coupled loads", "preamp", "XMFBP", "ON"),
    ("preamp2 pair", "preamp2", "XMINP", "INP"),
    ("preamp2 diode loads", "preamp2", "XMLOADP", "OP"),
    ("preamp2 cross-coupled loads", "preamp2", "XMFBP", "ON"),
    ("injection pair", "eq_latch", "XMINJP", "ON"),
    ("latch NMOS", "eq_latch", "XMXNP", "LN"),
    ("latch PMOS", "eq_latch", "XMXPP", "LN"),
    ("steering switches", "eq_latch", "XMSTP", "EN"),
    ("equalizer", "eq_latch", "XMEQN", "EQ"),
]

OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)
SIZE = re.compile(r"\b([WLwl])=([0-9.eE+-]+)")


class SharesError(Exception):
    pass


# --------------------------------- pieces ----------------------------------

def device_sigma(model, width, length):
    """Threshold sigma of one device, mV."""
    if model not in COEFFICIENT:
        raise SharesError(f"no coefficient for {model}")
    if width <= 0 or length <= 0:
        raise SharesError(f"bad size {width}/{length}")
    return COEFFICIENT[model] / math.sqrt(width * length)


def share(trip_shift_mv, source_mv, sigma_mv):
    """A pair's share of the offset sigma at the input, mV."""
    return abs(trip_shift_mv / source_mv) * sigma_mv * math.sqrt(2)


def parse_offset(text):
    """The one offset_mv that a sample-mode run prints, mV."""
    found = OFFSET.findall(text)
    if len(found) != 1:
        raise SharesError(f"expected one offset_mv line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise SharesError(f"unreadable offset: {found[0]}")
    if not math.isfinite(value):
        raise SharesError(f"not an offset: {found[0]}")
    return value


def find_device(cells, cell, device):
    """(words of the device line, model, W, L) inside .subckt cell."""
    inside = None
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
        elif words[0].lower() == ".ends":
            inside = None
        elif inside == cell and words[0] == device:
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            sizes = {key.upper(): value for key, value in SIZE.findall(line)}
            if model is None or "W" not in sizes or "L" not in sizes:
                raise SharesError(f"{cell}.{device}: no model or size on its line")
            return words, model, float(sizes["W"]), float(sizes["L"])
    raise SharesError(f"no device {device} in {cell}")


def insert_source(cells, cell, device, gate, volts):
    """cells with a source of `volts` in series with the device's gate."""
    words, _, _, _ = find_device(cells, cell, device)
    if len(words) < 3 or words[2] != gate:
        raise SharesError(f"{cell}.{device}: gate is not {gate}")
    lines, inside, done = [], None, False
    for line in cells.splitlines():
        first = line.split()[:1]
        if first and first[0].lower() == ".subckt":
            inside = line.split()[1]
        if not done and inside == cell and first == [device]:
            parts = line.split(" ")
            parts[2] = f"{gate}_series"
            lines.append(" ".join(parts))
            lines.append(f"Vseries_{device} {gate}_series {gate} dc {volts}")
            done = True
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def sample_deck(run):
    """The corner deck made a single-case run without mismatch, finer steps."""
    for old, new in [("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), ("mismatch_factor=1", "mismatch_factor=0"),
                     ("let steps_first = 6", "let steps_first = 12"),
                     ("let steps_narrow = 4", "let steps_narrow = 10")]:
        if old not in run:
            raise SharesError(f"the offset deck has no '{old}'")
        run = run.replace(old, new)
    return run


# ---------------------------------- runs -----------------------------------

def simulate(folder, deck, cells, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(spiceinit)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    if done.returncode != 0:
        raise SharesError(f"ngspice failed in {folder}")
    return parse_offset(done.stdout)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/mismatch_shares")
    args = parser.parse_args(argv[1:])
    try:
        source = Path(args.run)
        # sign-off's start-up file (one thread, its ngbehavior) sits in the run's
        # spice/ folder, three levels up: the runs here use it as signoff does
        init = source.parent.parent.parent / "spice" / ".spiceinit"
        for path in (source / "run.sp", source / "cells.spice", init):
            if not path.exists():
                raise SharesError(f"{path} is missing")
        spiceinit = init.read_text()
        deck = sample_deck((source / "run.sp").read_text())
        cells = (source / "cells.spice").read_text()
        work = Path(args.work)
        shutil.rmtree(work, ignore_errors=True)
        cases = [("none", cells)] + [
            (name, insert_source(cells, cell, device, gate, SOURCE_MV / 1000)) for name, cell, device, gate in GROUPS]
        with ThreadPoolExecutor(args.jobs) as pool:
            trips = list(pool.map(lambda case: simulate(work / case[0].replace(" ", "_"), deck, case[1], spiceinit), cases))
    except (OSError, SharesError) as error:
        print(f"mismatch_shares: {error}", file=sys.stderr)
        return 1
    base = trips[0]
    print("| group | device | W/L (um) | sigma of one device (mV) | trip shift per mV | share at the input (mV) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for (name, cell, device, _), trip in zip(GROUPS, trips[1:]):
        _, model, width, length = find_device(cells, cell, device)
        sigma = device_sigma(model, width, length)
        part = share(trip - base, SOURCE_MV, sigma)
        total += part ** 2
        print(f"| {name} | {cell}.{device[1:]} | {width:g}/{length:g} | {sigma:.3f} | "
              f"{(trip - base) / SOURCE_MV:+.3f} | {part:.2f} |")
    print(f"| root-sum-square | | | | | {math.sqrt(total):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
