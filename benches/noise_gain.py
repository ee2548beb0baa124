#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_gain  gain from the input to LP - LN at the decision
# ---------------------------------------------------------------------------
"""Fit the transient of benches/noise_gain.sp and give the gain that refers
the noise left on LP - LN at EQ's release to the input.

    noise_gain.py FOLDER
    gain_decision = 1.64
    tau_regeneration_ps = 186
    eq_fall_ps = 56

After release the latch's small-signal difference obeys
C dv/dt = v/R + i, with i the injection pair's steady current from
preamp2, so v(t) = A exp((t - t0)/tau) + B, with A = v(t0) + i R, B = -i R,
tau = R C. A is the amplitude of the growing mode at release: what the
input's ramp alone builds on top of v(t0) by t0 + tau, the time regeneration
takes over. A noise sample v_n left on LP - LN at release grows as
v_n exp((t - t0)/tau), so it and an input step reach the same decision when
v_n = A: the gain at the decision is A per volt of input. Reading LP - LN
itself at t0 + tau would count a time constant of regeneration for the input
and none for the sample, up to e (2.7) times high.

  release t0   EQ of the zero-input run falls through VDD/2, as the resolve
               bench has it (its last fall in the record)
  response     (LP - LN of the +step run) - (zero-input run), over the step,
               and the same of the -step run; their mean is fitted
  window       from EQ below VDD/10 (the equalizer off, regeneration at the
               latch's own rate) over two regeneration time constants; tau
               from the slope of the log of the response's steps, A and B by
               least squares, repeated until tau holds within 0.1 %
  range        the window must end before the two signs' responses part by
               1 %, where the runs leave the small-signal range

A missing or garbled record, no release, inputs not one of each sign, EQ
not off after release, signs that never part or part inside the window, a
misfit above 1 % of the window's range or a response against the input print
no figure and exit 1.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

RECORD = "noise_gain.txt"
COLUMNS = ("time", "split_plus", "split_zero", "split_minus", "eq_zero", "supply", "input_plus", "input_minus")
OFF = 0.1
PARTING = 0.01
SPAN = 2.0
MISFIT = 0.01
FEWEST = 8


class GainError(Exception):
    pass


# --------------------------------- reading ---------------------------------

def read_record(text):
    """{column: array} from ngspice's wrdata with one scale and a names line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise GainError(f"the names line is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise GainError(f"line {number} has {len(words)} values, not {len(COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise GainError(f"line {number} is not numbers: {' '.join(words)}")
    data = np.array(rows)
    if len(rows) < 10:
        raise GainError(f"{len(rows)} rows")
    if not np.all(np.isfinite(data)):
        raise GainError("a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise GainError("time does not increase")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


# --------------------------------- fitting ---------------------------------

def crossing(time, wave, level, before=None):
    """The last time wave falls through level (before a time, if given)."""
    falls = np.nonzero((wave[:-1] > level) & (wave[1:] <= level))[0]
    if before is not None:
        falls = falls[time[falls] < before]
    if not len(falls):
        return None
    k = falls[-1]
    return time[k] + (wave[k] - level) / (wave[k] - wave[k + 1]) * (time[k + 1] - time[k])


def release_time(time, eq, supply):
    """(start, release, off): EQ's last fall through 0.9, 0.5 and 0.1 of VDD."""
    level = float(np.median(supply))
    release = crossing(time, eq, level / 2)
    if release is None:
        raise GainError("EQ never falls through VDD/2: no release")
    start = crossing(time, eq, (1 - OFF) * level, before=release)
    if start is None:
        raise GainError("EQ does not fall from above 0.9 VDD to its release")
    off = np.nonzero((time > release) & (eq <= OFF * level))[0]
    if not len(off):
        raise GainError("EQ does not fall below VDD/10 after release")
    return start, release, time[off[0]]


def fit_exponential(time, value, origin):
    """(A, tau, B, misfit) of value = A exp((time - origin)/tau) + B."""
    if len(time) < FEWEST:
        raise GainError(f"{len(time)} points in the fit window")
    steps = np.diff(value) / np.diff(time)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise GainError("LP - LN does not grow steadily in the fit window")
    middle = (time[1:] + time[:-1]) / 2
    rate = np.polyfit(middle - origin, np.log(np.abs(steps)), 1)[0]
    if rate <= 0:
        raise GainError("LP - LN does not grow in the fit window")
    tau = 1 / rate
    basis = np.column_stack([np.exp((time - origin) / tau), np.ones_like(time)])
    (amplitude, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    misfit = math.sqrt(np.mean((basis @ [amplitude, offset] - value) ** 2)) / np.ptp(value)
    return float(amplitude), tau, float(offset), misfit


def decision_gain(record):
    """{gain, tau, release, start, end, misfit} from the three runs' record."""
    time = record["time"]
    falling, release, off = release_time(time, record["eq_zero"], record["supply"])
    plus = float(np.interp(release, time, record["input_plus"]))
    minus = float(np.interp(release, time, record["input_minus"]))
    if not plus > 0 > minus:
        raise GainError(f"inputs at release {1000 * plus:.4g} and {1000 * minus:.4g} mV are not one of each sign")

    # responses per volt of input, the release charge and memory taken out
    rise = (record["split_plus"] - record["split_zero"]) / plus
    fall = (record["split_minus"] - record["split_zero"]) / minus
    response = (record["split_plus"] - record["split_minus"]) / (plus - minus)

    # small-signal range: until the two signs part
    after = np.nonzero(time > release)[0]
    parted = np.abs(rise - fall) > PARTING * np.abs(rise + fall) / 2
    parting = after[parted[after]]
    if not len(parting):
        raise GainError("the two signs never part: the record ends before the latch leaves its small-signal range")
    limit = time[parting[0]]

    # from EQ off over two time constants, until tau holds
    inside = (time >= off) & (time <= limit)
    if np.count_nonzero(inside) < FEWEST:
        raise GainError(f"the signs part {1e12 * (limit - off):.4g} ps after EQ is off: no small-signal window")
    _, tau, _, _ = fit_exponential(time[inside], response[inside], release)
    for _ in range(20):
        end = off + SPAN * tau
        if end >= limit:
            raise GainError(f"the signs part {1e12 * (limit - off):.4g} ps after EQ is off, within "
                            f"{SPAN:g} time constants ({1e12 * tau:.4g} ps)")
        inside = (time >= off) & (time <= end)
        amplitude, fitted, _, misfit = fit_exponential(time[inside], response[inside], release)
        settled = abs(fitted - tau) <= 1e-3 * tau
        tau = fitted
        if settled:
            break
    else:
        raise GainError("the regeneration time constant does not settle")
    if misfit > MISFIT:
        raise GainError(f"LP - LN leaves one exponential in the window ({100 * misfit:.3g} % misfit)")
    if amplitude <= 0:
        raise GainError(f"LP - LN moves against the input (gain {amplitude:.4g})")
    return {"gain": amplitude, "tau": tau, "release": release, "start": off, "end": end, "misfit": misfit,
            "fall": release - falling}


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = decision_gain(read_record((folder / RECORD).read_text()))
    except (OSError, GainError) as error:
        print(f"noise_gain: {error}", file=sys.stderr)
        return 1
    print(f"gain_decision = {found['gain']:.6g}")
    print(f"tau_regeneration_ps = {1e12 * found['tau']:.4g}")
    print(f"eq_fall_ps = {1e12 * found['fall']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
