#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_tables  synthetic column tables for the trial-margin tests
# ---------------------------------------------------------------------------
"""Writes the tables that tests/test_column_margin.py reads, in the column
decks' wrdata format. Run from this folder: python3 make_tables.py

Every conversion of the column sequence gets a 200 ns frame: CL at
0.3 V + 40 mV a count, RL at 0.3 V + 40 mV a trial - 20 mV during each
trial, an EN pulse 10 ns into each trial, VALID and the code at the end. The
ideal table's margins are 20 mV at least; the others plant one decision.
"""

import pathlib

COUNTS = [16, 1, 0, 16, 0, 15, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 8, 0, 8]
VDD = 1.8
START, FRAME, TRIAL = 1e-6, 200e-9, 25e-9
EDGE = 0.2e-9
HEADER = ["time", "v(valid_monitor)", "v(code4_monitor)", "v(code3_monitor)", "v(code2_monitor)",
          "v(code1_monitor)", "v(code0_monitor)", "v(xcolumn.en_buf)", "v(xcolumn.cl)", "v(xcolumn.rl)"]


def trials(code):
    if code == 16:
        return [16]
    return [16] + [(code >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in (3, 2, 1, 0)]


def table(codes=None, shifts=None, pulses=None, columns=HEADER):
    """codes: {conversion: code given}; shifts: {(conversion, decision): RL shift in volts};
    pulses: {conversion: EN pulses}."""
    codes, shifts, pulses = codes or {}, shifts or {}, pulses or {}
    rows = []
    bits = [0.0] * 5
    for number, count in enumerate(COUNTS):
        code = codes.get(number, count)
        base = START + FRAME * number
        cl = 0.3 + 0.04 * count
        steps = trials(code)[:pulses.get(number, len(trials(code)))]
        rl = 0.3
        rows.append((base, 0.0, bits, 0.0, cl, rl))
        for k, trial in enumerate(steps):
            rl = 0.3 + 0.04 * trial - 0.02 + shifts.get((number, k), 0.0)
            t = base + TRIAL * k
            rows.append((t + 1e-9, 0.0, bits, 0.0, cl, rl))
            rows.append((t + 10e-9, 0.0, bits, 0.0, cl, rl))
            rows.append((t + 10e-9 + EDGE, 0.0, bits, VDD, cl, rl))
            rows.append((t + 20e-9, 0.0, bits, VDD, cl, rl))
            rows.append((t + 20e-9 + EDGE, 0.0, bits, 0.0, cl, rl))
        rows.append((base + 160e-9, 0.0, bits, 0.0, cl, rl))
        bits = [VDD * ((code >> bit) & 1) for bit in (4, 3, 2, 1, 0)]
        rows.append((base + 160e-9 + EDGE, VDD, bits, 0.0, cl, rl))
        rows.append((base + 180e-9, VDD, bits, 0.0, cl, rl))
        rows.append((base + 180e-9 + EDGE, 0.0, bits, 0.0, cl, rl))
    lines = [" ".join(columns)]
    for t, valid, code_bits, en, cl, rl in rows:
        values = [t, valid, *code_bits, en, cl, rl][:len(columns)]
        lines.append(" ".join(f"{value:.6g}" for value in values))
    return "\n".join(lines) + "\n"


CASES = {
    "good.txt": table(),
    # the first decision of the first conversion 7.5 mV the wrong way
    "first_wrong.txt": table(shifts={(0, 0): 0.0275}),
    # the last decision of the last conversion (count 8, trial 9) 7.5 mV the wrong way
    "last_wrong.txt": table(shifts={(21, 4): -0.0275}),
    # count 1 read as 0: the last trial (1) sees CL 5 mV below RL
    "wrong_code.txt": table(codes={1: 0}, shifts={(1, 4): 0.025}),
    # conversion 5 (count 15) with four enable pulses for five trials
    "short_pulses.txt": table(pulses={5: 4}),
    # RL left out
    "no_rl.txt": table(columns=HEADER[:-1]),
}

if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    for name, text in CASES.items():
        (here / name).write_text(text)
