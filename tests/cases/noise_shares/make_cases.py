#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py  writes the noise prints of test_noise_shares.py
# ---------------------------------------------------------------------------
"""The three prints of the noise deck for the devices of noise_core.spice,
as ngspice's `print all` writes them (noise2 plot, one line a vector).

Each device's total across LP - LN is set so that its group's share at the
input is a round figure: the preamp's groups in the window print over the
static gain of 0.5, the latch's groups in the full print over a decision gain
of 2. In the full print a device's total is its channel noise (id, 0.8) and a
resistor's (rd, 0.6); the check print, at twice the limit, has the channel
noise 0.4 % higher and the resistor's 50 % higher.

Run from this folder: python3 make_cases.py
"""

import math

STATIC, DECISION = 0.5, 2.0
# device path: (mV at the input, part)
DEVICES = {
    "m.xcore.xxpre_xminp.msky130_fd_pr__pfet_01v8": (0.6, "preamp"),
    "m.xcore.x14.msky130_fd_pr__pfet_01v8": (0.8, "preamp"),
    "m.xcore.x89.msky130_fd_pr__pfet_01v8": (0.2, "preamp"),
    "m.xcore.x1.msky130_fd_pr__nfet_01v8": (0.4, "preamp"),
    "m.xcore.x15.msky130_fd_pr__nfet_01v8": (1.2, "preamp"),
    "m.xcore.x74.msky130_fd_pr__nfet_01v8": (0.1, "preamp"),
    "m.xcore.x70.msky130_fd_pr__pfet_01v8": (0.42, "preamp"),
    "m.xcore.xxpre2_xminp.msky130_fd_pr__pfet_01v8": (0.56, "preamp"),
    "m.xcore.x71.msky130_fd_pr__pfet_01v8": (0.25, "preamp"),
    "m.xcore.x72.msky130_fd_pr__nfet_01v8": (0.5, "preamp"),
    "m.xcore.x73.msky130_fd_pr__nfet_01v8": (0.9, "preamp"),
    "m.xcore.x75.msky130_fd_pr__nfet_01v8": (0.15, "preamp"),
    "m.xbias.xmdiode.msky130_fd_pr__pfet_01v8": (0.3, "preamp"),
    "m.xcore.x0.msky130_fd_pr__nfet_01v8": (1.4, "latch"),
    "m.xcore.x10.msky130_fd_pr__nfet_01v8": (0.96, "latch"),
    "m.xcore.x67.msky130_fd_pr__nfet_01v8": (1.28, "latch"),
    "m.xcore.x28.msky130_fd_pr__pfet_01v8": (1.08, "latch"),
    "m.xcore.x91.msky130_fd_pr__pfet_01v8": (1.44, "latch"),
    "m.xcore.x61.msky130_fd_pr__nfet_01v8_lvt": (1.32, "latch"),
    "m.xcore.x41.msky130_fd_pr__pfet_01v8_lvt": (1.76, "latch"),
    "m.xcore.x63.msky130_fd_pr__nfet_01v8": (0.6, "latch"),
    "m.xcore.x55.msky130_fd_pr__nfet_01v8": (0.3, "latch"),
    "m.xcore.x57.msky130_fd_pr__nfet_01v8": (0.4, "latch"),
    "m.xcore.x29.msky130_fd_pr__pfet_01v8": (0.0, "latch"),
}


def generators(which, volts, part):
    """{suffix: volts} of one device in one print."""
    if which == "window":
        return {"1overf": 0.6 * volts, "id": 0.8 * volts, "rbdb": 0.0}
    grow = {"full": (1.0, 1.0), "check": (1.004, 1.5)}[which] if part == "latch" else (1.0, 1.0)
    return {"id": 0.8 * volts * grow[0], "rd": 0.6 * volts * grow[1], "rbdb": 0.0}


def volts(which, share, part):
    """Volts across LP - LN: a group's own print at its own gain, else some other figure."""
    if which == "window":
        return share * 1e-3 * (STATIC if part == "preamp" else 0.2)
    return share * 1e-3 * (DECISION if part == "latch" else 1.5)


def write(which):
    lines, power = [], 0.0
    for path, (share, part) in DEVICES.items():
        found = generators(which, volts(which, share, part), part)
        total = math.sqrt(sum(value ** 2 for value in found.values()))
        power += total ** 2
        lines.append(f"onoise_total.{path} = {total:.10e}")
        lines += [f"onoise_total.{path}.{name} = {value:.10e}" for name, value in found.items()]
    head = [f"inoise_total = {math.sqrt(power) / STATIC:.10e}", f"onoise_total = {math.sqrt(power):.10e}"]
    if which == "window":
        head.insert(0, f"gain_lp_ln = {STATIC:.10e}")
    with open(f"noise_{which}.txt", "w") as handle:
        handle.write("\n".join(head + lines) + "\n")


for which in ("window", "full", "check"):
    write(which)
