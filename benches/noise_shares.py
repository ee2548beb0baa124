#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares  the noise bench's two parts and each group's share
# ---------------------------------------------------------------------------
"""Turn the noise bench's run folder into its figures.

benches/noise.py calls report() after its two decks; on its own, this script
reads a run folder (the one given, or $SIGNOFF_DIR) and prints the same lines:

    noise_shares.py FOLDER
    noise_mv_rms = 0.41
    noise_share_pair_mv_rms = 0.08
    ...

The deck noise.sp wrote three prints of the noise analysis's per-device
totals across LP - LN: the decision window (noise_window.txt, with the static
gain), the full bandwidth (noise_full.txt) and twice that limit
(noise_check.txt); noise_gain.txt is the transient of noise_gain.sp. Each
device of the core (m.xcore.DEVICE.MODEL) is found in the flat copy
comparator_core_eqports in noise_core.spice and put in its group by the table
GROUPS below, which follows a device's model and nets, never its name, since
the extraction renumbers devices and may swap drain and source.

A group's part says how its noise reaches the decision:

    preamp  the preamp and preamp2 drive OP, ON and OP2, ON2 as the input
            does, so a share over the decision window at LP - LN over the
            static gain is its input-equivalent noise (at the decision it and
            the input are both carried by the gain that the transient
            measures, which cancels)
    latch   left on LP - LN when EQ releases: its share over the full band,
            over the gain at the decision (benches/noise_gain.py)

A group or a net of the table that the copy does not hold, a transistor of the
copy without its line or a line without its device, shares that do not add up
to a print's total within 1 %, or a sampled part that moves more than 1 %
between the two upper limits print no figure and exit 1.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import noise_gain  # noqa: E402

# ------------------------------- groups -------------------------------------
# EQB's flat name (a net of comparator_core, driven by xpulse); noise.py holds it
# from outside. Nets are comparator_core's flat ones (an inner net of xpre is
# xpre_NAME), compared without case. A device falls in the first row that holds
# its instance, gate, channel and type:
#   gate     the nets its gate may be on; () for any
#   channel  any; diode (on its own gate); cross (on the pair's other net);
#            apart (on neither); latch (the pair's other net to a net that a
#            twin of the same model, gate and channel swapped, shares);
#            ("touches", nets): on one of them; ("joins", a, b): from a to b
# A row or a net that matches nothing fails the bench; a device that matches no
# row is "other", in the latch part. preamp2 (OP, ON to OP2, ON2) is a
# continuous-time stage like the preamp, so its rows are in the preamp part.
# The reset switches (gate PR, off while EN is high) join their stage's outputs;
# they are found by their channel, since an extraction need not name PR.
EQB = "EQB"
GROUPS = [
    # name           part      instance  gate on          channel                      type
    ("pair",         "preamp", "xcore",  ("INP", "INN"),  "any",                       ""),
    ("tail",         "preamp", "xcore",  ("VBP",),        ("touches", "XPRE_TAIL"),    ""),
    ("loads",        "preamp", "xcore",  ("OP", "ON"),    "diode",                     ""),
    ("cross_loads",  "preamp", "xcore",  ("OP", "ON"),    "cross",                     ""),
    ("reset",        "preamp", "xcore",  (),              ("joins", "OP", "ON"),       "n"),
    ("pair2",        "preamp", "xcore",  ("OP", "ON"),    ("touches", "OP2", "ON2"),   "p"),
    ("tail2",        "preamp", "xcore",  ("VBP",),        ("touches", "XPRE2_TAIL"),   ""),
    ("loads2",       "preamp", "xcore",  ("OP2", "ON2"),  "diode",                     ""),
    ("cross_loads2", "preamp", "xcore",  ("OP2", "ON2"),  "cross",                     ""),
    ("reset2",       "preamp", "xcore",  (),              ("joins", "OP2", "ON2"),     "n"),
    ("injection",    "latch",  "xcore",  ("OP2", "ON2"),  "apart",                     ""),
    ("latch_nmos",   "latch",  "xcore",  ("LP", "LN"),    "latch",                     "n"),
    ("latch_pmos",   "latch",  "xcore",  ("LP", "LN"),    "latch",                     "p"),
    ("equalizer",    "latch",  "xcore",  ("EQ", EQB),     "any",                       ""),
    ("steering",     "latch",  "xcore",  ("EN",),         ("touches", "LP", "LN"),     "n"),
    ("bias",         "preamp", "xbias",  (),              "any",                       ""),
]
OTHER = ("other", "latch")
PARTS = ("preamp", "latch")
NAMES = [row[0] for row in GROUPS] + [OTHER[0]]
PART_OF = {row[0]: row[1] for row in GROUPS} | {OTHER[0]: OTHER[1]}
CORE = "xcore"

# a device's noise generators in ngspice's BSIM4: the channel's (thermal,
# flicker, gate current) and the model's terminal and body resistors', whose
# share across LP - LN goes white above about 100 GHz and never converges
CHANNEL = ("id", "1overf", "igs", "igd", "igb")
RESISTORS = ("rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb")

COPY = "comparator_core_eqports"
FILES = {"window": "noise_window.txt", "full": "noise_full.txt", "check": "noise_check.txt"}
# shares against a print's total, and the sampled part between its two limits
TOLERANCE = 0.01
TRANSISTOR = re.compile(r"(?i)sky130_fd_pr__([np])fet\w*")
ASSIGNMENT = re.compile(r"""\S+?=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)""")
PART = re.compile(r"^\s*onoise_total(?:[._](\S+))?\s*=\s*(\S+)\s*$")
GAIN = re.compile(r"^\s*gain_lp_ln\s*=\s*(\S+)\s*$", re.M)


class SharesError(Exception):
    pass


# --------------------------------- reading ---------------------------------

def read_gain(text):
    """The static gain from INP to LP - LN that the window's print carries."""
    gains = GAIN.findall(text)
    if len(gains) != 1:
        raise SharesError("no single gain_lp_ln line")
    try:
        gain = float(gains[0])
    except ValueError:
        raise SharesError(f"unreadable gain: {gains[0]}")
    if not math.isfinite(gain) or gain <= 0:
        raise SharesError(f"not a gain: {gains[0]}")
    return gain


def read_parts(text):
    """(total, {device path: volts rms}, {device path: {generator: volts rms}}) across
    LP - LN, from one print of the noise2 plot."""
    total, parts = None, {}
    for line in text.splitlines():
        match = PART.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SharesError(f"unreadable value: {line.strip()}")
        if not math.isfinite(value) or value < 0:
            raise SharesError(f"not a noise voltage: {line.strip()}")
        if match[1] is None:
            if total is not None:
                raise SharesError("onoise_total twice")
            total = value
        else:
            parts[match[1].lower()] = value
    if total is None or not parts:
        raise SharesError("no onoise_total lines")
    # a generator inside a device is its name and .suffix (or _suffix): keep whole devices
    devices = {name: value for name, value in parts.items()
               if not any(name.startswith((other + ".", other + "_")) for other in parts if other != name)}
    generators = {name: {} for name in devices}
    for name, value in parts.items():
        if name not in devices:
            owner = next(device for device in devices if name.startswith((device + ".", device + "_")))
            generators[owner][name[len(owner) + 1:]] = value
    return total, devices, generators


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

def other_net(gates, net):
    """The pair's other net: OP for ON."""
    return gates[1 - gates.index(net)] if len(gates) == 2 else None


def matches(row, model, terminals, channels):
    _, _, _, gates, channel, kind = row
    drain, gate, source, _ = terminals
    ends = {drain, source}
    polarity = TRANSISTOR.fullmatch(model)[1].lower()
    if kind and polarity != kind:
        return False
    if gates and gate not in gates:
        return False
    if isinstance(channel, tuple):
        how, *nets = channel
        return bool(ends & set(nets)) if how == "touches" else ends == set(nets)
    if channel == "any":
        return True
    if channel == "diode":
        return gate in ends
    if channel == "apart":
        return not ends & set(gates)
    other = other_net(gates, gate)
    if channel == "cross":
        return other in ends and gate not in ends
    if channel == "latch" and other in ends and gate not in ends and len(ends) == 2:
        end = (ends - {other}).pop()
        return (model, other, frozenset((gate, end))) in channels
    return False


def groups_of(devices):
    """{device: group} of the core's devices; a table net or row that matches nothing fails."""
    for name, part, _, _, channel, _ in GROUPS:
        if part not in PARTS:
            raise SharesError(f"group {name} has no part {part}")
        if isinstance(channel, tuple) and (channel[0] not in ("touches", "joins") or len(channel) < 2
                                           or channel[0] == "joins" and len(channel) != 3):
            raise SharesError(f"group {name} has no channel {' '.join(channel)}")
    rows = [row for row in GROUPS if row[2] == CORE]
    nets = {net for _, (_, terminals) in devices.items() for net in terminals}
    for name, _, _, gates, channel, _ in rows:
        for net in gates + (channel[1:] if isinstance(channel, tuple) else ()):
            if net.upper() not in nets:
                raise SharesError(f"net {net} of group {name} is not in {COPY}")
    channels = {(model, gate, frozenset((drain, source))) for model, (drain, gate, source, _) in devices.values()}
    found = {}
    for device, (model, terminals) in devices.items():
        row = next((row for row in rows if matches(row, model, terminals, channels)), None)
        found[device] = row[0] if row else OTHER[0]
    empty = [name for name, _, _, _, _, _ in rows if name not in found.values()]
    if empty:
        raise SharesError(f"no device of {COPY} in group {', '.join(empty)}")
    return found


def group_power(total, parts, devices, groups):
    """{group: volts squared} across LP - LN from one print; each core device must have its line."""
    instances = {row[2]: row[0] for row in GROUPS if row[2] != CORE}
    power = dict.fromkeys(NAMES, 0.0)
    seen, reached = set(), set()
    for path, value in parts.items():
        # m.xcore.xxpre_xminp.msky130_fd_pr__pfet_01v8: kind, instance, device, model instance
        steps = path.split(".")
        instance = steps[1] if len(steps) >= 2 else ""
        name = OTHER[0]
        if instance == CORE:
            if len(steps) != 4 or steps[2] not in devices:
                raise SharesError(f"{path} is no transistor of {COPY}")
            name = groups[steps[2]]
            seen.add(steps[2])
        elif instance in instances:
            name = instances[instance]
            reached.add(instance)
        power[name] += value ** 2
    unseen = sorted(set(devices) - seen)
    if unseen:
        raise SharesError(f"no noise line for {', '.join(unseen[:5])}" + (" ..." if len(unseen) > 5 else ""))
    missing = sorted(set(instances) - reached)
    if missing:
        raise SharesError(f"no noise line in instance {', '.join(missing)} (group {instances[missing[0]]})")
    found = math.sqrt(sum(power.values()))
    if abs(found - total) > TOLERANCE * total:
        raise SharesError(f"shares add up to {found:.4g} V rms, the total is {total:.4g}")
    return power


def channel_noise(generators, devices, groups):
    """Volts rms across LP - LN of the latch part's channel generators; an unknown generator fails."""
    power = 0.0
    for path, found in generators.items():
        steps = path.split(".")
        name = groups[steps[2]] if len(steps) == 4 and steps[1] == CORE and steps[2] in devices else None
        if name is None or PART_OF[name] != "latch":
            continue
        for generator, value in found.items():
            if generator in CHANNEL:
                power += value ** 2
            elif generator not in RESISTORS:
                raise SharesError(f"{path} has a noise generator {generator} of no known kind")
    return math.sqrt(power)


# ------------------------------- figures ------------------------------------

def split(texts, core_text, gain_static, gain_decision):
    """Figures in mV rms at the input from the three prints ({window, full, check}: text)."""
    for name, gain in (("static gain", gain_static), ("decision gain", gain_decision)):
        if not isinstance(gain, float) or not math.isfinite(gain) or gain <= 0:
            raise SharesError(f"not a {name}: {gain}")
    devices = read_core(core_text)
    groups = groups_of(devices)
    prints = {key: read_parts(texts[key]) for key in FILES}
    power = {key: group_power(total, parts, devices, groups) for key, (total, parts, _) in prints.items()}

    def part(key, which, gain):
        return math.sqrt(sum(power[key][name] for name in NAMES if PART_OF[name] == which)) / gain

    # the sampled part's channel noise at twice the upper limit must not have moved
    full, check = (channel_noise(prints[key][2], devices, groups) for key in ("full", "check"))
    if full <= 0 or abs(check - full) > TOLERANCE * full:
        raise SharesError(f"latch part's channel noise {1e6 * full:.4g} uV to the full band's limit, "
                          f"{1e6 * check:.4g} uV to twice it: not converged within {100 * TOLERANCE:g} %")
    preamp, latch = part("window", "preamp", gain_static), part("full", "latch", gain_decision)
    figures = {"noise_mv_rms": 1000 * math.hypot(preamp, latch), "noise_preamp_mv_rms": 1000 * preamp,
               "noise_latch_mv_rms": 1000 * latch, "noise_latch_rise_pct": 100 * abs(check - full) / full}
    for name in NAMES:
        if PART_OF[name] == "preamp":
            share = math.sqrt(power["window"][name]) / gain_static
        else:
            share = math.sqrt(power["full"][name]) / gain_decision
        figures[f"noise_share_{name}_mv_rms"] = 1000 * share
    return figures


def report(folder):
    """The bench's printed lines from a run folder."""
    texts = {}
    for key, name in {**FILES, "core": "noise_core.spice", "gain": noise_gain.RECORD}.items():
        if not (folder / name).exists():
            raise SharesError(f"{folder / name} is missing")
        texts[key] = (folder / name).read_text()
    gain_static = read_gain(texts["window"])
    try:
        decision = noise_gain.decision_gain(noise_gain.read_record(texts["gain"]))
    except noise_gain.GainError as error:
        raise SharesError(f"{noise_gain.RECORD}: {error}")
    figures = split(texts, texts["core"], gain_static, decision["gain"])
    lines = [f"gain_lp_ln = {gain_static:.6g}", f"gain_decision = {decision['gain']:.6g}",
             f"tau_regeneration_ps = {1e12 * decision['tau']:.4g}", f"eq_fall_ps = {1e12 * decision['fall']:.4g}"]
    lines += [f"{name} = {figures[name]:.6g}" for name in
              ("noise_mv_rms", "noise_preamp_mv_rms", "noise_latch_mv_rms", "noise_latch_rise_pct")]
    lines += [f"noise_share_{name}_mv_rms = {figures[f'noise_share_{name}_mv_rms']:.4g}" for name in NAMES]
    return lines


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = report(folder)
    except (OSError, SharesError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
