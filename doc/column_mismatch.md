# Column mismatch samples at 1.71 V

Made on 2026-12-26 by `make column-mismatch SIM_JOBS=3`, which ran:

    signoff sim sweeps/column_mismatch.toml column_margin --corner tt_low --schematic --samples 40 -j 3 --out build/column_mismatch/sim

The whole column (benches/column_schematic.sp, comparator core as schematic, all cells as xschem schematics with estimated wire loads, no extraction) converted its sequence of 22 counts in each of 40 fixed-seed mismatch samples at typical process, 1.71 V and 27 C, from commit cd386c4 with no uncommitted change to the sources (netlist digest d7789a0815c5).
The runs took 213.8 CPU minutes (5.3 a sample) in 74.8 minutes of wall time.

A decision's margin is V(INP) - V(INN), that is V(CL) - V(RL), where EN crosses half its swing, signed so that it is positive when it points to the right bit; a negative margin is a decision whose inputs point to the wrong bit (benches/column_margin.py). The trial margin of a sample is its smallest. It is the difference that the array and the DAC give the comparator; the comparator's own offset and noise are not in it, and a decision goes wrong where they exceed it.

| sample | wrong codes | trial margin, mV | unmeasured conversions | wrong conversions |
|---|---|---|---|---|
| 1 | 0 | 16.79 | 0 | none |
| 2 | 0 | 16.80 | 0 | none |
| 3 | 0 | 16.70 | 0 | none |
| 4 | 0 | 16.41 | 0 | none |
| 5 | 0 | 16.72 | 0 | none |
| 6 | 0 | 16.62 | 0 | none |
| 7 | 0 | 16.73 | 0 | none |
| 8 | 0 | 16.55 | 0 | none |
| 9 | 0 | 16.50 | 0 | none |
| 10 | 0 | 16.59 | 0 | none |
| 11 | 0 | 16.80 | 0 | none |
| 12 | 0 | 16.33 | 0 | none |
| 13 | 0 | 16.35 | 0 | none |
| 14 | 0 | 16.76 | 0 | none |
| 15 | 0 | 16.87 | 0 | none |
| 16 | 0 | 16.80 | 0 | none |
| 17 | 0 | 16.75 | 0 | none |
| 18 | 0 | 16.70 | 0 | none |
| 19 | 0 | 16.63 | 0 | none |
| 20 | 0 | 16.86 | 0 | none |
| 21 | 0 | 16.86 | 0 | none |
| 22 | 0 | 16.37 | 0 | none |
| 23 | 0 | 16.66 | 0 | none |
| 24 | 0 | 16.49 | 0 | none |
| 25 | 0 | 16.70 | 0 | none |
| 26 | 0 | 16.70 | 0 | none |
| 27 | 0 | 16.36 | 0 | none |
| 28 | 0 | 16.57 | 0 | none |
| 29 | 0 | 16.61 | 0 | none |
| 30 | 0 | 16.75 | 0 | none |
| 31 | 0 | 16.30 | 0 | none |
| 32 | 0 | 16.63 | 0 | none |
| 33 | 0 | 16.48 | 0 | none |
| 34 | 0 | 16.63 | 0 | none |
| 35 | 0 | 16.58 | 0 | none |
| 36 | 0 | 16.54 | 0 | none |
| 37 | 0 | 16.38 | 0 | none |
| 38 | 0 | 16.12 | 0 | none |
| 39 | 0 | 16.77 | 0 | none |
| 40 | 0 | 16.68 | 0 | none |

0 of 40 samples gave a wrong code.
0 of 40 samples had a decision whose inputs pointed to the wrong bit. The smallest trial margin is 16.12 mV (sample 38); the samples' trial margins have a mean of 16.61 mV and a standard deviation of 0.18 mV.
