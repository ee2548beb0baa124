# Convergence check of the sub-millivolt benches

## 1. What was run

Three benches judge figures below a millivolt: `offset` (with `offset_search.sp`),
`eq_latch` and `thresholds`. Each was run at the typical corner (tt) and at the
fast-hot corner (ff_hot) with reltol 1e-3, 1e-4, 1e-5 and 1e-6, each at the
deck's time-step bound and at a finer one. The figures are from the schematic:
the xschem netlists of commit ecf8f014a9502bdd0e7b276c5373f2a7271ab45d with
uncommitted cell sizes (cells/eq_latch.sch and cells/preamp.sch modified), the
comparator core with its estimated wire loads (CWOP, CWON 2 fF, CWLP, CWLN 1 fF).
Nothing extracted was run. All runs were made on 2026-12-25 with ngspice 45, one
thread a run.

Each bench was first run once through sign-off, in a copy of the working tree:

    signoff sim -j 1 --samples 0 --out build/signoff/off_tt signoff/yarcol.toml offset --corner tt
    signoff sim -j 1 --samples 0 --out build/signoff/off_ff signoff/yarcol.toml offset --corner ff_hot
    signoff sim -j 1 --out build/signoff/eq_tt signoff/yarcol.toml eq_latch --corner tt
    signoff sim -j 1 --out build/signoff/eq_ff signoff/yarcol.toml eq_latch --corner ff_hot
    signoff sim -j 1 --out build/signoff/thr_tt signoff/yarcol.toml thresholds --corner tt
    signoff sim -j 1 --out build/signoff/thr_ff signoff/yarcol.toml thresholds --corner ff_hot

The offset runs are corner runs (`.param MC_MM_SWITCH=0`), which search all six
cases; a mismatch sample searches only the signed case. Each run folder's
`run.sp` and `cells.spice`, with the `.spiceinit` that sign-off writes
(`set num_threads=1`, `set ngbehavior=hsa`), were copied to a folder of their
own, edited as below, and run there as

    /usr/bin/time -f "%U %S %e" -o time.txt ngspice -b run.sp > run.log

The CPU seconds in the tables are user plus system time of that one run.

- reltol: the deck's line became `.option method=gear reltol=R` (offset,
  eq_latch); thresholds, which had no `.option` line, got `.option reltol=R`
  before its `.tran` (its method stays ngspice's default, trapezoidal).
- Step bound: ngspice 45 ignores `.option maxstep` without a word (an RC deck
  gave the same 111 time points with and without `.option maxstep=1n`), and it
  bounds the step by the `tran` step when no fourth argument is given. The decks'
  bound is therefore their `tran` step: 30 ps (`tstep` in offset_search.sp),
  20 ps (eq_latch) and 0.5 ns (thresholds). The finer bound was set by a fourth
  argument: `tran $&tstep $&tstop 0 10p`, `tran 20p 345n 0 5p` with
  `tran 20p 36n 0 5p`, and `.tran 0.5n 2475n 0 0.1n`.

## 2. How the tables are read

The reference is reltol 1e-6 at the finer step bound. "Largest difference" is
the largest change of any one printed value against the reference, value by
value (six offset cases, two residuals, three release cases, sixteen trial
levels, three gate steps). A setting agrees when that change is within a tenth of
the row's limit: 0.2 mV for offset_abs_mv (limit 2 mV), 0.01 mV for
eq_residual_mv (0.1 mV), 0.05 mV for release_input_mv (0.5 mV), 0.1 mV for
thr_err_mv (1 mV) and 0.02 mV for dh_step_err_mv (0.2 mV). gate_step_mv has no
row and is shown for its drift alone.

## 3. offset

The offset search ends each bisection in a bracket of 0.125 mV in a corner run
(±2 mV in five steps, ±16 mV in eight, ±64 mV in ten) and of 0.5 mV in a sample
(±4 mV in four, ±16 mV in six, ±64 mV in eight): its last step is within a tenth
of the 2 mV row and equal to a tenth of the 5 mV sigma row. The table below gives
the sign-off figure at each setting.

| corner | reltol | step bound | offset_abs_mv, worst of six (mV) | largest difference (mV) | CPU s |
|---|---|---|---|---|---|
| tt | 1e-3 | 30 ps | 0.25 | 0.125 | 28 |
| tt | 1e-3 | 10 ps | 0.375 | 0 | 73 |
| tt | 1e-4 | 30 ps | 0.375 | 0 | 32 |
| tt | 1e-4 | 10 ps | 0.375 | 0.125 | 81 |
| tt | 1e-5 | 30 ps | 0.375 | 0 | 42 |
| tt | 1e-5 | 10 ps | 0.375 | 0 | 86 |
| tt | 1e-6 | 30 ps | 0.375 | 0 | 63 |
| tt | 1e-6 | 10 ps | 0.375 | 0 | 109 |
| ff_hot | 1e-3 | 30 ps | 0.375 | 0.25 | 27 |
| ff_hot | 1e-3 | 10 ps | 0.5 | 0.125 | 77 |
| ff_hot | 1e-4 | 30 ps | 0.5 | 0.125 | 32 |
| ff_hot | 1e-4 | 10 ps | 0.5 | 0.125 | 83 |
| ff_hot | 1e-5 | 30 ps | 0.5 | 0 | 41 |
| ff_hot | 1e-5 | 10 ps | 0.5 | 0 | 87 |
| ff_hot | 1e-6 | 30 ps | 0.5 | 0 | 68 |
| ff_hot | 1e-6 | 10 ps | 0.5 | 0 | 120 |

The figure moves in steps of the 0.125 mV bracket, so a change of one step does
not show whether the trip moved by less than 0.2 mV. The search was therefore run
again with four more bisection steps (bracket 8 µV) at the deck's 30 ps bound;
the next table gives the six cases (CM 0.32, 0.02 and 0.62 V, loads 10/20 then
20/10 fF). These runs are a diagnostic only; the deck keeps its steps.

| corner | reltol | offset_abs_mv, six cases (mV) | largest difference (mV) | CPU s |
|---|---|---|---|---|
| tt | 1e-3 | 0.258 0.258 0.234 0.234 0.281 0.281 | 0.117 (to 1e-6, 10 ps) | 48 |
| tt | 1e-4 | 0.367 0.352 0.344 0.344 0.391 0.391 | 0.023 (to 1e-6, 10 ps) | 55 |
| tt | 1e-5 | 0.375 0.375 0.352 0.352 0.398 0.398 | 0 (to 1e-6, 10 ps) | 73 |
| tt | 1e-6, 10 ps | 0.375 0.375 0.352 0.352 0.398 0.398 | reference | 186 |
| ff_hot | 1e-4 | 0.461 0.461 0.430 0.406 0.484 0.484 | 0.086 (to 1e-6) | 54 |
| ff_hot | 1e-6 | 0.516 0.516 0.492 0.492 0.531 0.531 | reference | 121 |

reltol 1e-3 misses at ff_hot (0.25 mV on the sign-off figure). reltol 1e-4 agrees
within 0.09 mV at both corners and the finer step changes no figure by more
than one bracket, so the deck keeps reltol 1e-4 at its 30 ps step.

## 4. eq_latch

The table below gives the equalizer residual and the release residue at each
setting; repeats was 0 and eq_memory_mv within 0.00003 mV of the reference in
every run.

| corner | reltol | step bound | eq_residual_mv, worst (mV) | largest difference (mV) | release_input_mv, worst (mV) | largest difference (mV) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 20 ps | 0.0246 | 8.28e-05 | 0.2417 | 0.0749 | 35 |
| tt | 1e-3 | 5 ps | 0.02456 | 3.57e-05 | 0.2889 | 0.0281 | 145 |
| tt | 1e-4 | 20 ps | 0.02449 | 4.05e-05 | 0.2936 | 0.0253 | 37 |
| tt | 1e-4 | 5 ps | 0.02453 | 1.62e-05 | 0.2904 | 0.0267 | 150 |
| tt | 1e-5 | 20 ps | 0.02442 | 9.66e-05 | 0.3187 | 0.00272 | 41 |
| tt | 1e-5 | 5 ps | 0.02452 | 4.97e-06 | 0.3074 | 0.00963 | 144 |
| tt | 1e-6 | 20 ps | 0.02443 | 9.21e-05 | 0.3153 | 0.000794 | 51 |
| tt | 1e-6 | 5 ps | 0.02452 | 0 | 0.316 | 0 | 174 |
| ff_hot | 1e-3 | 20 ps | 0.0314 | 8.93e-05 | 0.437 | 0.205 | 36 |
| ff_hot | 1e-3 | 5 ps | 0.03153 | 5.53e-05 | 0.6009 | 0.0414 | 150 |
| ff_hot | 1e-4 | 20 ps | 0.03127 | 0.000221 | 0.5764 | 0.0659 | 41 |
| ff_hot | 1e-4 | 5 ps | 0.03149 | 2.17e-05 | 0.603 | 0.0393 | 148 |
| ff_hot | 1e-5 | 20 ps | 0.03115 | 0.000318 | 0.6468 | 0.0065 | 40 |
| ff_hot | 1e-5 | 5 ps | 0.03148 | 3.77e-06 | 0.6315 | 0.0108 | 163 |
| ff_hot | 1e-6 | 20 ps | 0.03132 | 0.000154 | 0.643 | 0.00106 | 56 |
| ff_hot | 1e-6 | 5 ps | 0.03147 | 0 | 0.6423 | 0 | 170 |

The release residue is the figure that binds: reltol 1e-3 moves it 0.2 mV at
ff_hot and 1e-4 moves it 0.066 mV there, beyond the 0.05 mV allowance, while
1e-5 stays within 0.007 mV at the 20 ps step. The deck keeps reltol 1e-5 at its
20 ps step; the 5 ps bound would cost 3.5 to 4 times the CPU time for a change
of 0.015 mV at most.

## 5. thresholds

The table below gives the trial-level error, the half-unit step error and the
gate steps at each setting.

| corner | reltol | step bound | thr_err_mv, worst (mV) | largest difference (mV) | dh_step_err_mv (mV) | largest difference (mV) | gate_step_mv, counts 1 / 8 / 15 (mV) | largest difference (mV) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-3 | 0.5 ns | 0.04545 | 0.0157 | 1.461 | 0.00663 | 33.983 / 33.871 / 33.798 | 0.0050 | 23 |
| tt | 1e-3 | 0.1 ns | 0.0349 | 0.00437 | 1.465 | 0.00209 | 33.984 / 33.866 / 33.799 | 0.0015 | 74 |
| tt | 1e-4 | 0.5 ns | 0.03105 | 0.0049 | 1.452 | 0.0152 | 33.985 / 33.867 / 33.800 | 0.0027 | 32 |
| tt | 1e-4 | 0.1 ns | 0.0315 | 0.00075 | 1.469 | 0.00209 | 33.982 / 33.866 / 33.799 | 0.0003 | 83 |
| tt | 1e-5 | 0.5 ns | 0.03155 | 0.0002 | 1.467 | 0.00027 | 33.982 / 33.866 / 33.799 | 0.0002 | 45 |
| tt | 1e-5 | 0.1 ns | 0.03155 | 0.0001 | 1.467 | 0.0001 | 33.982 / 33.866 / 33.799 | 0.0001 | 101 |
| tt | 1e-6 | 0.5 ns | 0.03155 | 0.0001 | 1.467 | 1e-05 | 33.982 / 33.867 / 33.799 | 0.0001 | 80 |
| tt | 1e-6 | 0.1 ns | 0.0315 | 0 | 1.467 | 0 | 33.982 / 33.866 / 33.799 | 0.0000 | 136 |
| ff_hot | 1e-3 | 0.5 ns | 0.6788 | 0.0258 | 2.951 | 0.0139 | 34.622 / 34.534 / 34.407 | 0.0018 | 24 |
| ff_hot | 1e-3 | 0.1 ns | 0.6671 | 0.003 | 2.955 | 0.00988 | 34.624 / 34.533 / 34.406 | 0.0002 | 77 |
| ff_hot | 1e-4 | 0.5 ns | 0.6705 | 0.0062 | 2.966 | 0.00094 | 34.624 / 34.533 / 34.406 | 0.0007 | 30 |
| ff_hot | 1e-4 | 0.1 ns | 0.6676 | 0.0008 | 2.966 | 0.0003 | 34.623 / 34.533 / 34.406 | 0.0003 | 89 |
| ff_hot | 1e-5 | 0.5 ns | 0.6679 | 0.00025 | 2.965 | 0.00014 | 34.624 / 34.533 / 34.405 | 0.0002 | 46 |
| ff_hot | 1e-5 | 0.1 ns | 0.6678 | 0.00015 | 2.965 | 2e-05 | 34.624 / 34.533 / 34.405 | 0.0001 | 108 |
| ff_hot | 1e-6 | 0.5 ns | 0.6678 | 0.0001 | 2.965 | 1e-05 | 34.624 / 34.533 / 34.405 | 0.0002 | 91 |
| ff_hot | 1e-6 | 0.1 ns | 0.6679 | 0 | 2.965 | 0 | 34.624 / 34.533 / 34.405 | 0.0000 | 128 |

Every setting agrees, ngspice's default reltol 1e-3 included (0.026 mV on
thr_err_mv and 0.014 mV on dh_step_err_mv at ff_hot). The deck now states
`.option reltol=1e-3`, which is what it ran at before, at its 0.5 ns step.

## 6. Chosen settings

The settings below are the loosest whose figures agree with reltol 1e-6 at both
corners, with the CPU time of one run at each corner.

| bench | setting | step bound | CPU s, tt | CPU s, ff_hot |
|---|---|---|---|---|
| offset (corner run) | `.option method=gear reltol=1e-4` | 30 ps (`tstep`) | 32 | 32 |
| eq_latch | `.option method=gear reltol=1e-5` | 20 ps (tran step) | 41 | 40 |
| thresholds | `.option reltol=1e-3` | 0.5 ns (tran step) | 23 | 24 |

These are the tolerances the decks already ran at, so the sign-off's CPU time is
unchanged by them: the whole CI run in the README took 109 minutes of one-thread
runs in all, against 160 CPU-minutes. The `maxstep` words, which ngspice
ignored, were dropped from the `.option` lines.

## 7. Rerun on later sizes

The cell sizes changed while the check ran. The chosen settings and reltol 1e-6
were run once more at tt, at the deck's step, on the schematic netlists of commit
5295ee605b77ec3ecf58c62b9d4c9f4409014dff with uncommitted cells/comparator_core.sch
(its wire-estimate capacitors removed; `--schematic` keeps the core's schematic
although the working configuration names its layout):

    signoff sim -j 1 --samples 0 --schematic --out build/signoff/off_tt signoff/yarcol.toml offset --corner tt
    signoff sim -j 1 --schematic --out build/signoff/eq_tt signoff/yarcol.toml eq_latch --corner tt
    signoff sim -j 1 --schematic --out build/signoff/thr_tt signoff/yarcol.toml thresholds --corner tt

The offset deck's own setting is the chosen one, so its figure and CPU time are
those of the sign-off run; the other runs are copies of the run folders with the
reltol edit of section 1. The table below gives the figures.

| bench | figure | chosen setting | reltol 1e-6 | largest difference (mV) | CPU s, chosen / 1e-6 |
|---|---|---|---|---|---|
| offset | offset_abs_mv, worst (mV) | 0.875 | 0.875 | 0 (each of the six cases) | 34 / 65 |
| eq_latch | eq_residual_mv, worst (mV) | 0.02858 | 0.02865 | 0.0001 | 39 / 53 |
| eq_latch | release_input_mv, worst (mV) | 0.4145 | 0.4100 | 0.0061 | 39 / 53 |
| thresholds | thr_err_mv, worst (mV) | 0.112 | 0.100 | 0.034 | 24 / 82 |
| thresholds | dh_step_err_mv (mV) | 2.260 | 2.266 | 0.0062 | 24 / 82 |

The chosen settings still agree on the later sizes.

## 8. What was not run

The check covers tt and ff_hot only; ss_cold, sf_cold and fs_cold were not run.
The mismatch-sample mode of the offset search (0.5 mV bracket) was not run at
each tolerance. The extracted comparator core was not run.

## 9. Step of the column decks

The column decks (column, column_schematic, and the model bench's transistor
column, all through `benches/column_body.sp`) judge codes and, in the model
bench, column voltages within 5 mV, not sub-millivolt figures; but a latch
decision needs a step that follows the regeneration from the equalized point
(doc/failures.md, "Latch decisions in the power bench depended on the time
step"). They ran with gear at a 0.1 ns bound on every step, about 13 time
points a nanosecond. In a whole run of b0fb407 on the 8-core machine
(2026-12-27, eight runs at once), all ten column and column_schematic runs
of 6.2 us reached their 20-minute time-out (doc/failures.md, "Column runs past
their time-out").

What was run: the column deck of `signoff run -j 8 signoff/yarcol.toml` at tt
and ss_cold (commit b0fb407, the comparator core drawn and extracted), copied
from its run folders with sign-off's `.spiceinit`, its stop time cut to
3061.5 ns (the writes and frames 0 to 9: counts 16, 1, 0, 16, 0, 15, 2, 3, 4, 5;
42 EN pulses) and `.save` and `wrdata` of EN_BUF, CL, DOUT, LP and LN. Each was
run at the landed setting (`.option method=gear klu`, `.tran 0.5n {stop_time}
0 0.1n`) and with `trtol=1` and a 1 ns bound, four runs at once on the 8-core
machine, 2026-12-27. The regeneration time is from each EN rise (0.9 V) to
|LP - LN| = 0.9 V; the column voltage is CL 0.5 ns before each EN rise.

| corner | setting | CPU s | time points | iterations | decisions against 0.1 ns | regeneration time | largest change of regeneration time | largest change of CL |
|---|---|---|---|---|---|---|---|---|
| tt | gear, 0.1 ns | 564 | 41457 | 127867 | reference | 2.76 to 2.94 ns | reference | reference |
| tt | gear, trtol 1, 1 ns | 370 | 18763 | 82341 | 42 of 42 the same | 2.76 to 2.94 ns | 7.5 ps | 0.048 mV |
| ss_cold | gear, 0.1 ns | 588 | 40582 | 126527 | reference | 3.65 to 3.99 ns | reference | reference |
| ss_cold | gear, trtol 1, 1 ns | 368 | 18639 | 85561 | 42 of 42 the same | 3.65 to 3.99 ns | 17.1 ps | 0.047 mV |

The column decks take trtol 1 and the 1 ns bound. Other settings tried on
the first 1461.5 ns of the tt deck (no .save of LP and LN, so decisions were
compared on DOUT and CL alone):

- `.option bypass=1` (device bypass, off by default in ngspice) saved 41 % of
  the time but moved CL by up to 2.7 mV: stale device currents on the
  floating line. Not taken.
- A 0.5 ns or 1 ns bound with a breakpoint source every 0.1 ns or 0.25 ns
  across each decision (EN rise - 0.8 ns to + 9 ns) saved 26 to 40 %, less
  than trtol 1 (46 % on that stretch), since ngspice cuts the step to a tenth
  of the gap after each breakpoint.
- A 0.5 ns bound alone, at the default trtol 7, saved 42 % with CL within
  0.04 mV (DOUT was not saved in that run); it is the setting whose step the failure note above found too
  coarse in the power deck, so it was not taken.

The power deck (`benches/power_body.sp`, the logic as 140 kit cells as
transistors) was run the same way at tt, from the run folder of `signoff sim
signoff/yarcol.toml power --corner tt` on b0fb407 with a `.save` of its
measured vectors: at its 0.1 ns bound it took 1652 CPU seconds (30212 time
points, 92210 iterations), two runs at once on the 8-core machine, and gave
122.364 uW at count 15, as the whole run of b0fb407, and 98.79 uW at count
16, with codes 15 and 16. With trtol 1 and a 1 ns bound it ran at
the same pace and was stopped after 26 minutes unfinished: the logic's
switching, not the latch, sets that deck's step. The power deck keeps its
0.1 ns bound.

Only the vectors of the codes table are kept (`.save`), so a column run holds
0.5 GB instead of 1.5 GB. Not run: the other three corners at the two
settings (the whole run's codes rows judge them), and the full 6167.5 ns deck
at the landed setting after this change.
