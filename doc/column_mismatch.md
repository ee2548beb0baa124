# Column mismatch samples at 1.71 V

Made on 2026-12-25 by `make column-mismatch MISMATCH_SAMPLES=2`, which ran:

    signoff sim sweeps/column_mismatch.toml column_margin --corner tt_low --schematic --samples 2 -j 2 --out build/column_mismatch/sim

The whole column (benches/column_schematic.sp, comparator core as schematic, all cells as xschem schematics with estimated wire loads, no extraction) converted its sequence of 22 counts in each of 2 fixed-seed mismatch samples at typical process, 1.71 V and 27 C, from commit 995519a with uncommitted changes to benches/column_margin.py, sweeps/column_mismatch.toml, sweeps/crossings.toml (netlist digest 216aa1577382).
The runs took 8.8 CPU minutes (4.4 a sample) in 4.4 minutes of wall time.

A decision's margin is V(INP) - V(INN), that is V(CL) - V(RL), where EN crosses half its swing, signed so that it is positive when it points to the right bit; a negative margin is a decision whose inputs point to the wrong bit (benches/column_margin.py). The trial margin of a sample is its smallest. It is the difference that the array and the DAC give the comparator; the comparator's own offset and noise are not in it, and a decision goes wrong where they exceed it.

| sample | wrong codes | trial margin, mV | unmeasured conversions | wrong conversions |
|---|---|---|---|---|
| 1 | 0 | 18.63 | 0 | none |
| 2 | 0 | 19.06 | 0 | none |

0 of 2 samples gave a wrong code.
0 of 2 samples had a decision whose inputs pointed to the wrong bit. The smallest trial margin is 18.63 mV (sample 1); the samples' trial margins have a mean of 18.85 mV and a standard deviation of 0.30 mV.
