# eq_residual: |LP - LN| at the end of EQ, limit 0.1 mV

Bench eq_latch, schematic, zero input, previous state forced to each rail. The
figure is read where EQ falls through 0.9 VDD.

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | first cut: CMOS equalizer on a 1.3 ns pulse from EN, latch NMOS on the injection tail | 0.29 / 3.25 (tt, by previous state) | the previous decision survived EQ: EN's edge kicked OP/ON and the latch nodes, and the pulse ended before they settled |
| 2 | injection steered instead of switched, LP/LN reset to VDD while EN is low, EQ held until 1.9 to 2.8 ns after EN rises, dummies on the equalizer | tt 0.49, ss_cold 0.11, ff_hot 1.31, sf_cold 0.18, fs_cold 0.71 | no memory is left (0.005 mV between the two previous states), but EQB leads EQ by about 15 ps, so at 0.9 VDD the PMOS and the dummies have begun to release; 100 ps earlier LP - LN is 0.01 to 0.06 mV at every corner |
| 2a | EQ and EQB with no skew (NOR PMOS 1.0 um) | -0.34 to -0.80 mV residue 50 ps after release, worse | the release charge moved, not the residue |
| 3 | read 250 ps before EQ's 90 % point (before the release begins); latch tail 0.75/0.3, injection 18/0.25, preamp output reset after each decision | tt 0.21, ss_cold 0.34, ff_hot 0.48, sf_cold 0.20, fs_cold 0.77 | the residue is the same from either previous state (0.004 to 0.05 mV apart), so it is not memory: the smaller tail pulls LP and LN to the metastable point more slowly, and with the unequal 10/20 fF loads they have not met when EQ ends; a longer EQ costs frame time, a larger tail costs offset |
| 4 | SR detector 0.84 wide, delay chain L 0.8 with the drawn logic row's wiring as wire estimates (EQ released 1.65 to 2.8 ns after EN) | tt 0.05, ss_cold 0.13, ff_hot 0.09, sf_cold 0.08, fs_cold 0.23; drawn core extracted 0.005 to 0.18 (fs_cold) | the longer equalization closes most of the gap, but at fs_cold LP and LN still lag the metastable point when EQ ends (whole CI run of bff5c4b; make extracted) |
| 5 | equalizer twice as wide (2.52/0.15 nfet, 1.68/0.35 pfet), the stages' resets W = 2 (two-stage comparator, doc/attempts/offset_sigma.md) | schematic 0.077 (fs_cold) and 0.049 at fs, 85 C; drawn core extracted 0.048 (fs_cold) and 0.078 at fs, 85 C, 1.71 V (`signoff sim`, 2026-12-26) | met |
