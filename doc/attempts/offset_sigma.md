# offset_sigma: comparator offset sigma, 40 samples at tt, limit 5 mV (goal 4.0)

Bench offset, schematic, row offset_sigma (signed offset at CM 0.32 V, loads 10/20 fF).

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | preamp gain 0.77, injection 2.5 uA, latch 1/0.3 and 2/0.3 | about 16 (20 samples, many at the search window's edge) | the latch's own mismatch reached the input almost unreduced |
| 2 | gain 2.4 cross-coupled loads, injection 4.6 uA, latch 4/0.3 and 8/0.3 | 7.98 with the search capped at 16 mV; 9.82 once the search widens to 64 mV (four samples from 18.6 to 32.0 mV) | hand estimate at the input: latch about 4, pair 2.0, loads 1.9 (area cut fourfold for settling), injection 1.1, and the small lvt equalizer and dummies through the release charge, not estimated |

Next directions: longer-L lvt equalizer and dummies with the charge balance kept,
a lower latch current at the metastable point against the injection, and larger
loads with the cross-coupled ratio kept.
