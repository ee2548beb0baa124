# gate_step: differential step at the comparator's gates, 40 mV a count within 1 % at tt

Bench thresholds, schematic: V(INP) - V(INN) from count c-1 to count c at one
trial code, for counts 1, 8 and 15, with the input pair coupling each line into
the other. Each figure is from `signoff sim signoff/yarcol.toml thresholds
settle --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --schematic --samples 0`
(2026-12-25) on the commit named, or on a copy of its tree with the change
described. Attempts 1 to 3 ran on copies of the tree before the latch redraw
(fb6bdd7); the bench holds the latch off, and the half-unit change and the
4 um design of attempt 4 gave the same figures before and after it. The row is judged at
tt (39.6 to 40.4 mV); the other corners are given for the common mode.

A line takes charge at its common-mode capacitance Ccm and at its differential
capacitance Cdm, which is larger by the input pair's coupling between the lines
(its gate-source capacitance to the common source, and its gate-drain overlap
times the preamp's gain): about 51 fF at tt. A count puts Cu x VDD on CL, so the
step at the gates is Cu x VDD / Cdm, and count 16 against trial 16 sits at a
common mode of 15.75 Cu x VDD / Ccm, so 40 mV at the gates puts count 16 at 0.63
V x Cdm/Ccm (at 1.8 V) whatever the padding. At the 2 um unit Cdm/Ccm is 1.12:
count 16 near 0.70 V at 1.71 V, against the preamp's window of 0.61 V. A larger
unit, more MIM against the same coupling, brings the ratio towards 1;
complementary charge on the other line separates the two modes.

| attempt | design | gate_step_mv at tt | count 16 common mode, V (tt, ss_cold, ff_hot, sf_cold, fs_cold) | why it fell short |
|---|---|---|---|---|
| 1 | 2 um unit, half unit following dw, padding 16 units on CL and 1 on RL | 39.97 to 40.12 | 0.716, 0.698, 0.727, 0.676, 0.679 | count 16 decides 66 to 88 mV above the 0.61 V window at 1.71 V; there the tail keeps 0.168 V (ss_cold) and 0.171 V (sf_cold) of V_SD but only 0.04 to 0.05 V over its saturation voltage (preamp_op deck with its common mode stepped to 0.70 V, a copy); rl_settle 0.186 mV at sf_cold against 0.2; dh_step 0.90 to 2.28 mV |
| 2 | unit 2.945 um square (19.2 fF), padding 22 and 7 units, switches as at 2 um | 39.99 to 40.20 | 0.669, 0.642, 0.693, 0.634, 0.635 | still 24 to 32 mV above the window at 1.71 V; dh_step 0.54 to 0.97 mV; trial levels 0.48 mV off at ss_cold with the first reset switch |
| 3 | each cell a second MIM, 1 um square, from its NAND output R (which falls as the plate rises) to RL, and each DAC unit the same from its inverted input onto CL, with the half unit's complement (1 x 3.785 um rising, 1.815 um square falling) and twins on the other line; padding 18 and 3 units; a copy with the new ports added by hand to the netlists and benches | 40.15 to 40.21 (39.31 to 39.46 ss_cold, 40.63 to 40.68 ff_hot) | 0.387, 0.359, 0.414, 0.366, 0.367 | meets the step well inside the window, but each line no longer steps 40 mV a count on its own (RL's MSB trial sits at 0.38 V, not the specification's 0.62 V), dh_step reads 3.27 to 4.08 mV, trial levels up to 0.84 mV off at ss_cold, and every cell gains a MIM and a port; a change of the specification's line levels, not taken |
| 4 | unit 4 um square (34.4 fF), padding 26 and 11 units (doc/attempts/dh_step.md, attempt 4; not landed) | 39.22 to 39.25 | 0.636, 0.607, 0.663, 0.603, 0.604 | 0.9 % below the band |
| 5 | attempt 4 with one unit less padding on each line (not landed) | 40.09 to 40.12 | 0.650, 0.621, 0.678, 0.617, 0.617 | dh_step then reads 0.35 to 0.55 mV against 0.2, and count 16 sits 7 to 11 mV above the window at 1.71 V |

The two rows hold together only while Cdm - Ccm stays within about 1 % of the
line: 40 mV at the gates needs Cdm = 45 Cu, and dh_step needs the mean of Ccm
and Cdm at 45 Cu. At the 4 um unit the difference is still 1.5 Cu, so a unit of
about 5 um or more would be needed, at a power that the 120 uW row does not
leave (the 4 um unit already takes 116.4 uW before the drawn core's wire
estimates), or less coupling in the comparator's input pair. The landed design
keeps the 2 um unit: 34.7 mV a count at tt.

Next directions: neutralize the input pair in the comparator core (a capacitor
from each gate to the opposite drain cancels the overlap's Miller part), or a
cascoded pair whose drains do not swing; both change the core.
