# cm_step: latch common-mode step against the input's differential step, limit 0.1

Bench cm_step (benches/cm_step.sp, doc/comparator.md section 7): the common mode
of LP and LN when EQ has fallen to a tenth of the supply, against the latch's
metastable point, over the LP - LN step that a 2 mV input builds by then, worse
load order. Each figure is the worst corner of `signoff sim signoff/yarcol.toml
cm_step` on the netlists of its day (2026-12-26).

| attempt | design | figure | why it fell short |
|---|---|---|---|
| 1 | single-stage comparator, drawn core extracted | 1.55 (ff_hot) to 5.40 (sf_cold) | EQ's release drops the common mode 8 to 16 mV, against a differential step of 1.6 to 4.8 mV |
| 2 | two-stage comparator, equalizer twice as wide, EQB released with EQ (schematic) | 0.14 to 3.55 (sf_cold) | the differential step grows about twofold and the release part falls to 0.2 to 8 mV, but EN's part grows: at sf_cold and ss_cold the equalized common mode is still 9 to 14 mV above the metastable point when EQ ends |
| 3 | attempt 2 with the nfet dummies at 0.5 or 0.6 of the equalizer nfet (ngspice runs outside signoff on a copy of the schematic netlist with wire estimates; tt, fs_cold, sf_cold, ff_hot) | 0.04 to 2.86 | the release part falls at tt, but the differential release residue (eq_release) rises from 0.08 to 0.73 mV at tt, since the dummies' width was set by that residue; rejected |

What sets EN's part: LP and LN fall from the VDD precharge to the metastable point
while EQ holds them together, and near that point, at the cold corners, both
latch devices sit near threshold and the pair of nodes has little conductance to
its common mode; the last 10 mV settle over nanoseconds (probed at sf_cold on a
schematic copy with wire estimates: 0.700 V 1.0 ns after EN rises, 0.616 V at
2.3 ns, just before EQ falls, against a metastable point of 0.603 V). A
precharge nearer the metastable point, or a common-mode path that acts only
during EQ, are the next directions; neither was tried.
