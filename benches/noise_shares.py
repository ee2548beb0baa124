#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares  input-referred noise of each comparator device group
# ---------------------------------------------------------------------------
"""Split the noise bench's input-referred figure by device group.

Runs after benches/noise.sp in $SIGNOFF_DIR (or the folder given), reads the
per-device output totals across LP - LN and the in-band gain that the deck wrote
to noise_parts.txt, refers each total to the input by that gain, finds each device in
the deck (run.sp) and the cells it includes, and prints one line a group:

    noise_share_pair_mv_rms = 0.41

Groups follow the devices' nets, not their names: in preamp, gate on INP or
INN (pair), on VBP (tail), on OP or ON with its drain on its gate (loads) or on
the other output (cross-coupled loads); in eq_latch_eqports, gate on OP or ON
(injection), on EQ or EQB (equalizer), on LP or LN with the drain on the other
(latch NMOS, latch PMOS); every other device is the rest. The shares must add
up, in power, to the deck's total within 1 %; a missing file or line fails.
"""

import math
import os
import re
import sys
from pathlib import Path

GROUPS = ["pair", "tail", "loads", "cross_loads", "injection", "latch_nmos", "latch_pmos", "equalizer", "rest"]
ASSIGNMENT = re.compile(r"""\S+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")
PART = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^\s*gain_lp_ln\s*=\s*(\S+)\s*$", re.M)


class SharesError(Exception):
    pass


# --------------------------------- reading ---------------------------------

def read_parts(text):
    """(total, {device path: volts rms}) at the input, from the deck's print of the noise2 plot."""
    gains = GAIN.findall(text)
    if len(gains) != 1:
        raise SharesError("no single gain_lp_ln line")
    try:
        gain = float(gains[0])
    except ValueError:
        raise SharesError(f"unreadable gain: {gains[0]}")
    if not math.isfinite(gain) or gain <= 0:
        raise SharesError(f"not a gain: {gains[0]}")
    total, parts = None, {}
    for line in text.splitlines():
        match = PART.match(line)
        if not match:
            continue
        try:
            value = float(match[2]) / gain
        except ValueError:
            raise SharesError(f"unreadable value: {line.strip()}")
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"not a noise voltage: {line.strip()}")
        if match[1] is None:
            total = value
        else:
            parts[match[1].lower()] = value
    if total is None or not parts:
        raise SharesError("no onoise_total lines")
    # a generator inside a device is its name and .suffix (or _suffix): keep whole devices
    devices = {name: value for name, value in parts.items()
               if not any(name.startswith((other + ".", other + "_")) for other in parts if other != name)}
    return total, devices


def read_netlist(folder):
    """({subcircuit: {device: (model, nodes)}}, {subcircuit: ports}, {instance: subcircuit}) of the deck."""
    deck = folder / "run.sp"
    texts, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        text = path.read_text()
        texts.append(re.sub(r"\n\+", " ", text))
        for name in re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text):
            if Path(name).is_absolute():
                continue
            other = path.parent / name
            if not other.exists():
                raise SharesError(f"{other} is missing")
            load(other)

    if not deck.exists():
        raise SharesError(f"{deck} is missing")
    load(deck)
    cells, ports, top, inside = {}, {}, {}, None
    for text in texts:
        for line in text.splitlines():
            words = ASSIGNMENT.sub(" ", line).split()
            if not words or words[0].startswith("*"):
                continue
            first = words[0].lower()
            if first == ".subckt":
                inside = words[1].lower()
                cells[inside], ports[inside] = {}, [word.upper() for word in words[2:]]
            elif first.startswith(".ends"):
                inside = None
            elif first[0] in "xm" and len(words) >= 3:
                if inside is None:
                    top[first] = words[-1].lower()
                else:
                    cells[inside][first] = (words[-1].lower(), [word.upper() for word in words[1:-1]])
    return cells, ports, top


# ------------------------------- grouping ----------------------------------

def group(cell, model, nodes):
    """Group of one device from its cell and nets (drain, gate, source, body)."""
    if len(nodes) != 4:
        return "rest"
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    nfet = "nfet" in model
    if cell == "preamp":
        if gate in ("INP", "INN"):
            return "pair"
        if gate == "VBP":
            return "tail"
        if gate in ("OP", "ON") and drain in ("OP", "ON"):
            return "loads" if drain == gate else "cross_loads"
    if cell == "eq_latch_eqports":
        if gate in ("OP", "ON"):
            return "injection"
        if gate in ("EQ", "EQB"):
            return "equalizer"
        if {gate, drain} == {"LP", "LN"}:
            return "latch_nmos" if nfet else "latch_pmos"
    return "rest"


def shares(total, devices, cells, top):
    """{group: volts rms} and the devices that could not be placed."""
    power = dict.fromkeys(GROUPS, 0.0)
    for path, value in devices.items():
        # m.xpre.xminp.msky130_fd_pr__pfet_01v8: instance, device, model instance
        steps = path.split(".")
        name = "rest"
        if len(steps) >= 3 and steps[1] in top:
            cell = top[steps[1]]
            device = cells.get(cell, {}).get(steps[2])
            if device is not None and len(steps) == 4:
                name = group(cell, *device)
        power[name] += value ** 2
    found = math.sqrt(sum(power.values()))
    if abs(found - total) > 0.01 * total:
        raise SharesError(f"shares add up to {found:.4g} V rms, the total is {total:.4g}")
    return {name: math.sqrt(value) for name, value in power.items()}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        parts = folder / "noise_parts.txt"
        if not parts.exists():
            raise SharesError(f"{parts} is missing")
        total, devices = read_parts(parts.read_text())
        cells, _, top = read_netlist(folder)
        found = shares(total, devices, cells, top)
    except (OSError, SharesError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name in GROUPS:
        print(f"noise_share_{name}_mv_rms = {1000 * found[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
