# dh_step: half-unit step of the DAC against -20 mV x VDD/1.8, limit 0.2 mV

Bench thresholds, schematic, every corner: RL's step when DH falls with code 0
and no cell active. Each figure is from `signoff sim signoff/yarcol.toml
thresholds settle --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --schematic
--samples 0` (2026-12-25) on the commit named, or on a copy of its tree with the
change described. Attempts 2 and 3 ran on copies of the tree before the latch
redraw (fb6bdd7); the bench holds the latch off, and the half-unit change and
the 4 um design of attempt 4 gave the same figures before and after it.

The step is VDD x Ch over the line's capacitance. A lone RL step splits evenly
between the common and the differential mode, so that capacitance is the
harmonic mean of the two. It reads -20 mV x VDD/1.8 only if that capacitance is
45 Cu at every corner, while the trial levels need Ch = Cu/2 whatever the line
carries. The line's non-MIM part (the wire, the reset junction and about 50 fF
common-mode and 105 fF differential from the input pair) does not follow the
MIM's corner (Cu +21.6 % at ss_cold, -18.7 % at ff_hot), so its share in units
of Cu moves from corner to corner.

| attempt | design | dh_step_err_mv tt, ss_cold, ff_hot, sf_cold, fs_cold | why it fell short |
|---|---|---|---|
| 0 | starting point: 2 um unit, half unit one MIM 1.37 um square (b34fd60) | 1.414, 0.255, 2.865, 1.456, 1.445 | the half-area MIM reads 0.518 Cu at cap-high and 0.481 Cu at cap-low, and the line is about 49 Cu at tt |
| 1 | half unit as two MIMs switched in opposite directions, 1 x 3.95 um falling on BH and 1.4 um square rising on DBH; CL's twin padding changed to match (8fc6976) | 1.419, 0.921, 2.172, 1.433, 1.429 | dw now cancels (trial levels within 0.035 mV at every corner, 0.69 mV before), but the line is 48.4 Cu at tt and 47.3 (ss_cold) to 50.2 Cu (ff_hot) |
| 2 | attempt 1 with 3 and with 4 units less padding on each line | 3 units: 0.181, 0.321, 0.966, 0.261, 0.261; 4 units: 0.269, 0.776, 0.529, 0.167, 0.164 | at attempt 1 the step over its target runs from 0.897 (ff_hot) to 0.952 (ss_cold), 3 % either side of its mean, so no padding holds all five corners within 1 %; count 16 then sits at 0.615 to 0.648 V at 1.71 V, beyond the preamp's 0.61 V window |
| 3 | unit 2.945 um square (19.2 fF), half unit 1.505 x 5.475 um and 1.975 um square, padding 22 and 7 units, switches as at 2 um | 0.831, 0.969, 0.542, 0.725, 0.728 | the spread halves to plus or minus 1.2 %, still above 1 %; trial levels 0.48 mV off at ss_cold because the reset switch was left at 0.42 um |
| 4 | unit 4 um square (34.4 fF), half unit 2.145 x 4.495 um falling and 1.28 um square rising, padding 26 and 11 units, reset switches 1.68/0.5, DAC drivers four times wider, wire estimates for the 77 um column (a9ec069) | 0.022, 0.110, 0.123, 0.010, 0.006 | met |

Attempt 1 is the landed design: the half unit follows dw, so the trial levels
hold at every corner, and the row stays unmet. Attempt 4 meets it but was not
landed. Its costs are the MIM area (3.7 times the 2 um unit's, 86 units of 4 um)
and the power of switching the larger lines: 116.4 uW at tt, from 101.6 uW with
the 2 um unit (power bench, count 15, on a9ec069 and 8fc6976, before the
schematics took the drawn core's wire estimates). With those estimates the 2 um
design reads 108.9 uW, so the 4 um unit would come to about 124 uW against the
specification's 120 uW (the 14.8 uW difference added by hand, not simulated),
before the clock tree of the routed control is counted. Attempt 4's own record:
trial levels within 0.034 mV of the midpoints, the differential step at the
gates 39.2 mV a count at tt (doc/attempts/gate_step.md), count 16 at 0.603 to
0.607 V at 1.71 V, and with the first reset switch (0.42/0.5) the trial levels
3.3 mV off at ss_cold, which 1.68/0.5 switches mended.
