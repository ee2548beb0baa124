#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# column_sequence  write and conversion sequences of the column benches
# ---------------------------------------------------------------------------
"""The input sequences of the column and power benches, and the codes they
must give. Typed out as PWL sources:

    python3 benches/column_sequence.py column > benches/column_stimulus.sp
    python3 benches/column_sequence.py power  > benches/power_stimulus.sp
    python3 benches/column_sequence.py writes > benches/routed_writes_stimulus.sp

Inputs move 2 ns after a falling clock edge and are taken at the next rising
edge. Rising edge k of CLK is at 12.5 ns + 25 ns * k.
"""

import sys

PERIOD = 25e-9
FIRST_EDGE = 12.5e-9
LEAD = 10.5e-9          # input change before the rising edge that takes it
EDGE_TIME = 0.2e-9      # stimulus rise and fall
RESET = (2e-9, 27e-9)   # RST_N low
WARM_UP = 8             # cycles from the first edge that sees RUN to phase 0
FRAME = 8               # cycles a conversion
ROWS = 16

# Weights are 0 on the rows of odd parity, so a stuck or swapped address bit
# moves a 0 onto a row that must read 1.
ZERO_ROWS = [row for row in range(ROWS) if bin(row).count("1") % 2]


def edge(k):
    return FIRST_EDGE + PERIOD * k


def spread(count):
    """A set of count rows spread over the column (7 is prime to 16)."""
    return sorted((count + 7 * i) % ROWS for i in range(count))


def mask(rows):
    return sum(1 << row for row in rows)


# -------------------------------- sequences --------------------------------

def column_sequence():
    """Steps of the column bench: ('write', [(row, bit)]) or ('convert', [activation masks])."""
    counts = [16, 1, 0, 16, 0, 15] + list(range(2, 15))
    ones = [row for row in range(ROWS) if row not in ZERO_ROWS]
    return [
        ("write", [(row, 1) for row in range(ROWS)]),
        ("convert", [mask(spread(count)) for count in counts]),
        ("write", [(row, 0) for row in ZERO_ROWS]),
        ("convert", [mask(ones), mask(ZERO_ROWS), mask(range(ROWS))]),
    ]


def power_sequence():
    """Count 15 (five decisions) and count 16 (early stop), four frames each."""
    return [
        ("write", [(row, 1) for row in range(ROWS)]),
        ("convert", [mask(range(15))] * 4 + [mask(range(ROWS))] * 4),
    ]


def writes_sequence():
    """1010 and then 0101 in consecutive rows, each read back as all, odd and even rows."""
    odd = [row for row in range(ROWS) if row % 2]
    even = [row for row in range(ROWS) if not row % 2]
    reads = [mask(range(ROWS)), mask(odd), mask(even)]
    return [
        ("write", [(row, row % 2) for row in range(ROWS)]),
        ("convert", reads),
        ("write", [(row, 1 - row % 2) for row in range(ROWS)]),
        ("convert", reads),
    ]


def expected_codes(sequence):
    """Code of every conversion, from a model of the stored weights."""
    weights = [None] * ROWS
    codes = []
    for kind, items in sequence:
        if kind == "write":
            for row, bit in items:
                weights[row] = bit
        else:
            for activation in items:
                if any(weights[row] is None for row in range(ROWS) if activation >> row & 1):
                    raise ValueError("a conversion reads a row that was never written")
                codes.append(sum(weights[row] for row in range(ROWS) if activation >> row & 1))
    return codes


WRITES_TITLE = "routed_writes_stimulus  alternating rows written and read back, routed logic"


# --------------------------------- schedule --------------------------------

def schedule(sequence):
    """(values of each input at each rising edge, frame start edges, last edge)."""
    inputs = {"RUN": {}, "WE": {}, "WDATA": {}, **{f"WADDR{b}": {} for b in range(4)},
              **{f"ACT{r}": {} for r in range(ROWS)}}
    frames = []
    k = 2
    for kind, items in sequence:
        if kind == "write":
            for row, bit in items:
                inputs["WE"][k], inputs["WE"][k + 1] = 1, 0
                inputs["WDATA"][k] = bit
                for b in range(4):
                    inputs[f"WADDR{b}"][k] = row >> b & 1
                k += 2
        else:
            inputs["RUN"][k] = 1
            start = k + WARM_UP
            for number, activation in enumerate(items):
                phase0 = start + FRAME * number
                for r in range(ROWS):
                    inputs[f"ACT{r}"][phase0 - 4] = activation >> r & 1
                frames.append(phase0)
            k = start + FRAME * len(items)
            inputs["RUN"][k] = 0
            k += 2
    return inputs, frames, k


def pwl(changes, source, node):
    """PWL source of one input from {edge: level}."""
    points, level = ["0 0"], 0
    for k in sorted(changes):
        if changes[k] == level:
            continue
        t = edge(k) - LEAD
        points += [f"{t * 1e9:.3f}n {'{vdd}' if level else '0'}",
                   f"{(t + EDGE_TIME) * 1e9:.3f}n {'{vdd}' if changes[k] else '0'}"]
        level = changes[k]
    lines, line = [], f"{source:<13}{node}_source 0 PWL("
    for point in points:
        if len(line) + len(point) > 76:
            lines.append(line)
            line = "+"
        line += " " + point
    lines.append(line + " )")
    return lines


def stimulus(sequence, title):
    inputs, frames, last = schedule(sequence)
    stop = edge(last) + 5e-9
    out = ["* " + "-" * 75, f"* {title}", "* " + "-" * 75,
           "* typed out by benches/column_sequence.py; edit the sequence there", ""]
    out.append(f".param stop_time={stop * 1e9:.1f}n")
    out.append(f".param frames={len(frames)}")
    for number, phase0 in enumerate(frames):
        out.append(f".param frame{number}_start={(edge(phase0) - 1e-9) * 1e9:.1f}n")
    out += ["", "* reset pulse: an input high from time 0 makes no edge in the RTL",
            f"Vrst_n       RST_N_source 0 PWL(0 {{vdd}} {RESET[0] * 1e9:g}n {{vdd}} "
            f"{(RESET[0] + EDGE_TIME) * 1e9:g}n 0 {RESET[1] * 1e9:g}n 0 "
            f"{(RESET[1] + EDGE_TIME) * 1e9:g}n {{vdd}})"]
    for name in inputs:
        out += pwl(inputs[name], f"V{name.lower()}", name)
    out += ["", "* source resistance and input wire of each logic input"]
    for name in ["RST_N", *inputs]:
        out.append(f"{'R' + name.lower():<13}{name + '_source':<15}{name:<7} 1k")
        out.append(f"{'Cwire_' + name.lower():<13}{name:<15}0       2f")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2 or argv[1] not in ("column", "power", "writes"):
        print(__doc__, file=sys.stderr)
        return 2
    if argv[1] == "column":
        sys.stdout.write(stimulus(column_sequence(), "column_stimulus  weight writes and conversions, column bench"))
    elif argv[1] == "power":
        sys.stdout.write(stimulus(power_sequence(), "power_stimulus  count 15 and count 16 frames, power bench"))
    else:
        sys.stdout.write(stimulus(writes_sequence(), WRITES_TITLE))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
