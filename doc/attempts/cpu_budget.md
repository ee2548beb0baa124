# cpu_budget: the whole signoff run, limit 160 CPU-minutes

The architecture's CPU budget (R6 of the design review): CI runs on a machine
that may have only 2 cores and stops at 120 minutes, so the whole signoff run
must stay under 160 CPU-minutes summed over its runs. Figures are user plus
system time of `.ci/run` under `/usr/bin/time -v` on a clean clone, on the
8-core machine with eight runs at once, unless a row says otherwise.

| attempt | change | figure | why it fell short |
|---|---|---|---|
| 0 | b0fb407 as landed: column decks at a 0.1 ns bound on every step, every node's waveform kept | 366 CPU-minutes (2026-12-26); in a second whole run on 2026-12-27 all ten column and column_schematic runs reached their 20-minute time-out | CI's run failed after 87 minutes |
| 1 | column decks keep only the codes table's vectors (`.save`) | 0.5 GB a run against 1.5; one column run at tt beside eight other runs still reached the 20-minute time-out (17 CPU-minutes, unfinished) | the step, not the memory, sets the time |
| 2 | column decks at trtol 1 with a 1 ns bound (doc/convergence.md, section 9); eq_off fault on eq_residual instead of offset_2to1; time-outs of the column, model and power benches raised | 383 CPU-minutes, 62.8 minutes of wall time, no time-out; faults stage 485 s against 1598 s | the total did not fall: the column runs now finish but still take 15 to 18 minutes each (two runs at tt, pinned to two cores with nothing beside them, passed 10.7 CPU-minutes unfinished), and the benches left alone (offset 50, eq_latch 26, settle 24 minutes) hold their share |
| 3 | tried on the first 1461.5 ns of the column deck at tt and not taken: device bypass (41 % faster, CL moved by 2.7 mV), breakpoints every 0.1 or 0.25 ns across each decision (26 to 40 %, less than trtol 1's 46 %), trtol 1 on the power deck (no faster) | doc/convergence.md, section 9 | see there |

Where the time goes (README, section 3): the three transistor-column benches
(column, column_schematic and the model bench's own column) at five corners
are 197 of the 383 minutes, the power bench 30, and the sub-millivolt benches
(offset, eq_latch, settle) 101. Next directions: each sub-millivolt bench's
step and tolerance through its own convergence check (doc/convergence.md
sections 3 to 5 were run on the single-stage core), and one transistor
column per corner for the codes and the model's comparison together.
