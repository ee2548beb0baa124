#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares  input-referred noise of each comparator device group
# ---------------------------------------------------------------------------
"""Split the noise bench's input-referred figure by device group.

benches/noise.py calls split() after its run; on its own, this script reads a
run folder (the one given, or $SIGNOFF_DIR) and prints the same lines:

    noise_shares.py FOLDER
    noise_share_pair_mv_rms = 0.0825

It reads the per-device output totals across LP - LN and the in-band gain that
the deck wrote to noise_parts.txt, refers each total to the input by that gain,
and finds each device of the core (m.xcore.DEVICE.MODEL) in the flat copy
comparator_core_eqports that noise.py wrote to noise_core.spice. The copy is the
same shape whether the core is drawn and extracted or a schematic, and the
extraction may swap a device's drain and source, so a device's group follows
its model and its nets (gate; channel = drain and source), never its name:

    pair          gate on INP or INN
    tail          gate on VBP
    equalizer     gate on EQ or EQB (xlat_eqb)
    loads         gate on OP or ON, its channel on its own gate (diode)
    cross_loads   gate on OP or ON, its channel on the other output
    injection     gate on OP or ON, its channel on neither output (the latch's)
    latch_nmos,   gate on LP or LN, its channel from the other to a net that a
    latch_pmos    twin of the same model (gate on the other, channel from the
                  gate's net to that net) shares: the cross-coupled pair, not
                  the SR stage's detectors, whose other ends part
    rest          every other device of the core, and the bias cell's

The groups must add up, in power, to the deck's total within 1 %, every
transistor of the copy must have its line and every line of the core a
device; a missing file or line fails.
"""

import math
import os
import re
import sys
from pathlib import Path

GROUPS = ["pair", "tail", "loads", "cross_loads", "injection", "latch_nmos", "latch_pmos", "equalizer", "rest"]
COPY = "comparator_core_eqports"
INSTANCE = "xcore"
# EQB's flat name: the net EQB of eq_latch instance xlat
EQB = "XLAT_EQB"
TRANSISTOR = re.compile(r"(?i)sky130_fd_pr__([np])fet\w*")
ASSIGNMENT = re.compile(r"""\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)""")
PART = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^\s*gain_lp_ln\s*=\s*(\S+)\s*$", re.M)
OTHER = {"OP": "ON", "ON": "OP", "LP": "LN", "LN": "LP"}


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


def read_core(text):
    """{device: (model, [drain, gate, source, body])} of the transistors of the flat copy."""
    text = re.sub(r"\n\+", " ", text)
    found, inside, devices = False, False, {}
    for line in text.splitlines():
        words = ASSIGNMENT.sub(" ", line).split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == COPY
            found = found or inside
        elif first.startswith(".ends"):
            inside = False
        elif inside and first[0] in "xm" and len(words) == 6 and TRANSISTOR.fullmatch(words[5]):
            devices[first] = (words[5].lower(), [word.upper() for word in words[1:5]])
    if not found:
        raise SharesError(f"no .subckt {COPY}")
    if not devices:
        raise SharesError(f".subckt {COPY} holds no transistor")
    return devices


# ------------------------------- grouping ----------------------------------

def groups_of(devices):
    """{device: group} from each device's model and nets."""
    channels = {(model, gate, frozenset((drain, source))) for model, (drain, gate, source, _) in devices.values()}
    found = {}
    for name, (model, (drain, gate, source, _)) in devices.items():
        channel = {drain, source}
        group = "rest"
        if gate in ("INP", "INN"):
            group = "pair"
        elif gate == "VBP":
            group = "tail"
        elif gate in ("EQ", EQB):
            group = "equalizer"
        elif gate in ("OP", "ON"):
            group = "loads" if gate in channel else "cross_loads" if OTHER[gate] in channel else "injection"
        elif gate in ("LP", "LN") and OTHER[gate] in channel and len(channel) == 2:
            end = (channel - {OTHER[gate]}).pop()
            if (model, OTHER[gate], frozenset((gate, end))) in channels:
                group = "latch_nmos" if TRANSISTOR.fullmatch(model)[1].lower() == "n" else "latch_pmos"
        found[name] = group
    return found


def shares(total, parts, devices):
    """{group: volts rms at the input} of the core's devices and the rest."""
    groups = groups_of(devices)
    power = dict.fromkeys(GROUPS, 0.0)
    seen = set()
    for path, value in parts.items():
        # m.xcore.xxpre_xminp.msky130_fd_pr__pfet_01v8: kind, instance, device, model instance
        steps = path.split(".")
        name = "rest"
        if len(steps) >= 2 and steps[1] == INSTANCE:
            if len(steps) != 4 or steps[2] not in devices:
                raise SharesError(f"{path} is no transistor of {COPY}")
            name = groups[steps[2]]
            seen.add(steps[2])
        power[name] += value ** 2
    unseen = sorted(set(devices) - seen)
    if unseen:
        raise SharesError(f"no noise line for {', '.join(unseen[:5])}" + (" ..." if len(unseen) > 5 else ""))
    found = math.sqrt(sum(power.values()))
    if abs(found - total) > 0.01 * total:
        raise SharesError(f"shares add up to {found:.4g} V rms, the total is {total:.4g}")
    return {name: math.sqrt(value) for name, value in power.items()}


def split(parts_text, core_text):
    """(total, {group: volts rms}) at the input, from noise_parts.txt and noise_core.spice."""
    total, parts = read_parts(parts_text)
    return total, shares(total, parts, read_core(core_text))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        texts = []
        for name in ("noise_parts.txt", "noise_core.spice"):
            if not (folder / name).exists():
                raise SharesError(f"{folder / name} is missing")
            texts.append((folder / name).read_text())
        _, found = split(*texts)
    except (OSError, SharesError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name in GROUPS:
        print(f"noise_share_{name}_mv_rms = {1000 * found[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
