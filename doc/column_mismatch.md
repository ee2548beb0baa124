# Column mismatch samples at 1.71 V

Made on 2026-12-25 by `make column-mismatch SIM_JOBS=4`, which ran:

    signoff sim sweeps/column_mismatch.toml column_margin --corner tt_low --schematic --samples 40 -j 4 --out build/column_mismatch/sim

The whole column (benches/column_schematic.sp, comparator core as schematic, all cells as xschem schematics with estimated wire loads, no extraction) converted its sequence of 22 counts in each of 40 fixed-seed mismatch samples at typical process, 1.71 V and 27 C, from commit 6d135d6 with no uncommitted change to the sources (netlist digest 5111e926ece7).
The runs took 212.1 CPU minutes (5.3 a sample) in 56.1 minutes of wall time.

A decision's margin is V(INP) - V(INN), that is V(CL) - V(RL), where EN crosses half its swing, signed so that it is positive when it points to the right bit; a negative margin is a decision whose inputs point to the wrong bit (benches/column_margin.py). The trial margin of a sample is its smallest. It is the difference that the array and the DAC give the comparator; the comparator's own offset and noise are not in it, and a decision goes wrong where they exceed it.

| sample | wrong codes | trial margin, mV | unmeasured conversions | wrong conversions |
|---|---|---|---|---|
| 1 | 0 | 16.21 | 0 | none |
| 2 | 0 | 16.30 | 0 | none |
| 3 | 0 | 16.11 | 0 | none |
| 4 | 0 | 15.85 | 0 | none |
| 5 | 0 | 16.27 | 0 | none |
| 6 | 0 | 16.20 | 0 | none |
| 7 | 0 | 16.25 | 0 | none |
| 8 | 0 | 16.03 | 0 | none |
| 9 | 0 | 15.95 | 0 | none |
| 10 | 0 | 15.90 | 0 | none |
| 11 | 0 | 16.28 | 0 | none |
| 12 | 0 | 15.93 | 0 | none |
| 13 | 0 | 15.89 | 0 | none |
| 14 | 0 | 16.14 | 0 | none |
| 15 | 0 | 16.38 | 0 | none |
| 16 | 0 | 16.19 | 0 | none |
| 17 | 0 | 16.05 | 0 | none |
| 18 | 0 | 16.11 | 0 | none |
| 19 | 0 | 16.08 | 0 | none |
| 20 | 0 | 16.32 | 0 | none |
| 21 | 0 | 16.23 | 0 | none |
| 22 | 0 | 15.85 | 0 | none |
| 23 | 0 | 16.17 | 0 | none |
| 24 | 0 | 16.13 | 0 | none |
| 25 | 0 | 16.17 | 0 | none |
| 26 | 0 | 16.18 | 0 | none |
| 27 | 0 | 15.75 | 0 | none |
| 28 | 0 | 16.08 | 0 | none |
| 29 | 0 | 15.95 | 0 | none |
| 30 | 0 | 16.11 | 0 | none |
| 31 | 0 | 15.89 | 0 | none |
| 32 | 0 | 16.12 | 0 | none |
| 33 | 0 | 15.91 | 0 | none |
| 34 | 0 | 16.03 | 0 | none |
| 35 | 0 | 16.12 | 0 | none |
| 36 | 0 | 16.04 | 0 | none |
| 37 | 0 | 15.68 | 0 | none |
| 38 | 0 | 15.77 | 0 | none |
| 39 | 0 | 16.21 | 0 | none |
| 40 | 0 | 16.13 | 0 | none |

0 of 40 samples gave a wrong code.
0 of 40 samples had a decision whose inputs pointed to the wrong bit. The smallest trial margin is 15.68 mV (sample 37); the samples' trial margins have a mean of 16.07 mV and a standard deviation of 0.17 mV.
