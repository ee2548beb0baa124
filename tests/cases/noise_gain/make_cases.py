#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py  writes the synthetic records of test_noise_gain.py
# ---------------------------------------------------------------------------
"""Synthetic transients for tests/test_noise_gain.py, in the layout that
ngspice's wrdata gives with wr_singlescale and wr_vecnames.

Each record holds three runs of a latch with a known gain G and time constant
tau. With EQ on, LP - LN is v0 per volt of input; after release at t0 the
linear state is x = u (G exp(t'/tau) - (G - v0)) + r exp(t'/tau), t' = t - t0,
u the input and r the release charge's residue, and the record holds
L tanh(x / L), so that the runs leave their small-signal range. EQ falls at
7.3 ns (a previous decision), rises at 17.7 ns and falls again at t0.

    known.txt    G = 1.6, tau = 150 ps, +-0.5 mV, r = -1.7 mV
    slow.txt     G = 0.8, tau = 300 ps, +-0.5 mV, r = +1.0 mV
    unequal.txt  as known.txt with +0.5 and -0.25 mV

Run from this folder: python3 make_cases.py
"""

import math

COLUMNS = ("time", "split_plus", "split_zero", "split_minus", "eq_zero", "supply", "input_plus", "input_minus")
VDD, RELEASE, EDGE, LIMIT = 1.8, 32.3e-9, 60e-12, 0.4


def grid():
    coarse = [k * 1e-9 for k in range(30)]
    fine = [30e-9 + k * 20e-12 for k in range(301)]
    return coarse + fine


def eq(t):
    if t < 7.3e-9:
        return VDD
    if t < 17.7e-9:
        return 0.0
    # a linear fall through VDD/2 at the release
    return min(VDD, max(0.0, VDD / 2 - VDD * (t - RELEASE) / EDGE))


def split(t, u, gain, tau, static, residue):
    if t < 17.6e-9:
        return -0.12
    if t < RELEASE:
        x = u * static
    else:
        grow = math.exp((t - RELEASE) / tau)
        x = u * (gain * grow - (gain - static)) + residue * grow
    return LIMIT * math.tanh(x / LIMIT)


def write(name, gain, tau, static, residue, plus, minus):
    with open(name, "w") as handle:
        handle.write(" " + " ".join(f"{column:<15}" for column in COLUMNS) + "\n")
        for t in grid():
            step = t >= 17.6e-9
            row = (t, split(t, plus if step else -0.03, gain, tau, static, residue),
                   split(t, 0.0 if step else -0.03, gain, tau, static, residue),
                   split(t, minus if step else -0.03, gain, tau, static, residue),
                   eq(t), VDD, plus if step else -0.03, minus if step else -0.03)
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


write("known.txt", 1.6, 150e-12, 0.35, -1.7e-3, 0.5e-3, -0.5e-3)
write("slow.txt", 0.8, 300e-12, 0.2, 1.0e-3, 0.5e-3, -0.5e-3)
write("unequal.txt", 1.6, 150e-12, 0.35, -1.7e-3, 0.5e-3, -0.25e-3)
