# eq_release: zero-input release residue referred to the input, limit 0.5 mV

Bench eq_latch, schematic, loads 10/20, 20/10 and 15/15 fF, 50 ps after EQ.

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | CMOS equalizer without dummies | about 14 referred (7.6 on LP - LN) | NMOS and PMOS channel charges differ about threefold at the metastable point |
| 2 | NMOS equalizer with half-size dummies, weak latch | 2 to 14 referred | the weak injection referred the node residue at a low gain |
| 3 | preamp gain 4.6 (L 1 cross-coupled loads) | 0.16 at tt | the preamp's differential settling grew to 6 to 8 ns, so the last decision leaked into the next; rejected |
| 4 | gain 2.4, CMOS equalizer with dummies sized at tt | tt 0.42, ss_cold 0.06, ff_hot 0.52, sf_cold 0.26, fs_cold 0.45 | the dummy width that balances the charge moves with the corner |
| 5 | resized comparator (injection 18/0.25, latch tail 0.75/0.3, preamp output reset), dummies unchanged | tt 0.52, ss_cold 0.52, ff_hot 0.88, sf_cold 0.88, fs_cold 0.95 (worst load order) | the dummy widths were balanced for the first cut's latch; at the new metastable point the channel charges of the equalizer NMOS and PMOS split differently |
| 6 | the drawn core's wiring as wire estimates in the schematics (EQ 11.5 fF, EQB 19.6 fF), SR detector 0.84 wide, delay chain L 0.8; dummies unchanged | tt 1.11, ss_cold 1.72, ff_hot 0.94, sf_cold 2.49, fs_cold 1.17 (worst load order); drawn core extracted up to 3.35 (sf_cold) | the EQ and EQB edges slow with their wiring: the extracted resolve waveform at ss_cold shows EQB rising about 0.25 ns after EQ falls, so the dummies no longer take back the equalizers' channel charge at the moment it is released (whole CI run of bff5c4b; make extracted) |
| 7 | two-stage comparator: equalizer twice as wide, EQB's NOR pfets at 5 um so that EQB rises as fast as EQ falls, both dummies at 0.75 of their equalizer device | schematic 0.46 (ff_hot), 0.63 at fs, 85 C; drawn core extracted 1.16 (fs_cold), 1.20 at fs, 85 C, 1.71 V (`signoff sim`, 2026-12-26) | the pfet dummies that suit fs and the nfet dummies that suit sf pull opposite ways (pfet dummies at 1.68 gave 0.58 to 0.69 at fs, 85 C and 0.59 at ff_hot), and the drawn core's EQ and EQB wiring moves the balance again |
