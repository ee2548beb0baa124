#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py  writes the synthetic trajectory cases of test_metastable.py
# ---------------------------------------------------------------------------
"""Synthetic trajectories for tests/test_metastable.py, written in the layout
that ngspice's wrdata gives (wr_vecnames, wr_singlescale, appendwrite).

Starts lie in columns of LP, on both sides of a known line; a start below the
line (lower LN) runs to LP = 1.8 V, LN = 0, one above it to LP = 0, LN = 1.8 V.

    line_lp_ln.txt   LN = 1.367 LP - 0.312 V, columns time v(lp) v(ln)
    line_ln_lp.txt   the same runs, columns time v(ln) v(lp)
    line_mirror.txt  LP = 1.367 LN - 0.312 V, columns time v(lp) v(ln)
    garbled.txt      line_lp_ln.txt with a number of its third row misspelt
    swapped_data.txt line_lp_ln.txt with LP and LN swapped under the same header
    unresolved.txt   line_lp_ln.txt whose first run ends between the rails

Run from this folder: python3 make_cases.py
"""

SLOPE, INTERCEPT, VDD = 1.367, -0.312, 1.8
COLUMNS = [0.5 + 0.1 * k for k in range(9)]
SIDES = [-0.2, -0.05, -0.004, 0.004, 0.05, 0.2]


def runs(line):
    for lp in COLUMNS:
        for side in SIDES:
            ln = line(lp) + side
            if not 0 <= ln <= VDD:
                continue
            end = (VDD, 0.0) if side < 0 else (0.0, VDD)
            mid = ((lp + end[0]) / 2, (ln + end[1]) / 2)
            yield [(0.0, lp, ln), (1e-9, *mid), (5e-9, *end)]


def write(name, line, swap=False):
    with open(name, "w") as handle:
        for run in runs(line):
            handle.write(" time            v(ln)           v(lp)\n" if swap
                         else " time            v(lp)           v(ln)\n")
            for t, lp, ln in run:
                a, b = (ln, lp) if swap else (lp, ln)
                handle.write(f" {t: .8e} {a: .8e} {b: .8e}\n")


write("line_lp_ln.txt", lambda lp: SLOPE * lp + INTERCEPT)
write("line_ln_lp.txt", lambda lp: SLOPE * lp + INTERCEPT, swap=True)
write("line_mirror.txt", lambda lp: (lp - INTERCEPT) / SLOPE)


def derive(source, name, edit):
    lines = open(source).read().splitlines()
    with open(name, "w") as handle:
        handle.write("\n".join(edit(lines)) + "\n")


def garble(lines):
    lines[2] = lines[2].replace("e-09", "o-09", 1)
    return lines


def swap(lines):
    out = []
    for line in lines:
        fields = line.split()
        out.append(line if fields[0] == "time" else f" {fields[0]} {fields[2]} {fields[1]}")
    return out


def unresolve(lines):
    lines[3] = " 5.00000000e-09  9.00000000e-01  8.00000000e-01"
    return lines


derive("line_lp_ln.txt", "garbled.txt", garble)
derive("line_lp_ln.txt", "swapped_data.txt", swap)
derive("line_lp_ln.txt", "unresolved.txt", unresolve)
