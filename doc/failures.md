# Design failures

Each entry is a design failure met while building the column, with its cause and
the fix that was taken. Figures name the bench and corner that showed them.

## Array: Threshold bench read the lines in separate frames
The first threshold bench read CL(n) and RL(c) once per frame (n = c) and
took the midpoint from CL(c-1) of the frame before. With the comparator core
on the lines, the PMOS input pair couples CL and RL through its tail, so a
line's level depends on the other line. The bench reported 0.95 to 1.04 mV at
tt (row 1 mV) although the decision itself is balanced. Fix: trial c meets
counts c-1 and c in two frames with both lines in place, and the error is the
mean of the two line differences (0.03 mV at tt).

## Array: Padding sized for a 30 fF comparator estimate
With 30 fF a side the 24 padding units gave 40.3 mV a count. The real input
pair loads the common mode with about 23 fF but the difference with about
55 fF: 41.0 mV common-mode and 39.0 mV differential a count. One more unit
(25) gave 40.1 mV common-mode, 38.2 mV at the gates and a half-unit step of
19.63 mV (dh_step missed at tt by 0.37 mV). Back to 24 units.

## Array: Half unit and the MIM dw corner
The half unit is one MIM of 1.37 um square, solved for the nominal dw of
0.15 um. At the cap-high card (dw 0.245 um) it gives 0.518 Cu and at cap-low
(dw 0.055 um) 0.481 Cu, since its perimeter share is larger than the unit's.
The trial levels then sit 0.68 mV off the midpoints at ss_cold (row 1 mV met,
the 0.5 mV static budget not). Not fixed: one half-area MIM cannot track dw
(a square already has the least perimeter). A 1 x 3 um MIM falling against a
1 x 1 um MIM rising on DH cancels dw to first order, at the cost of a second
switched MIM.

## Array: Half-unit step at cap corners
dh_step compares the DH step with 20 mV x VDD/1.8. At ss_cold Cu rises 21.6 %
(ca and dw) against about 40 fF of wire, switch and input-pair capacitance that
does not, and the half unit reads 0.518 Cu: the step is -20.01 mV against
-19.0 mV. Not fixable with MIM sizes; the thresholds, which are ratios, hold.

## Array: Loop index inside a node name
ngspice's control language does not expand $&k inside v(xarray.xcell$&k.q);
the measure failed on every cell. The disturb checks are written out per cell.
