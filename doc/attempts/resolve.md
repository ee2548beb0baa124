# resolve: 1 mV to full logic level from EQ release, ss_cold, limit 4 ns

Bench resolve, worse of -20 and 85 C (the worse is always -20 C), 10/20 fF latch
loads, on the drawn core extracted with capacitance unless the row says
schematic. Each figure is from `signoff sim signoff/yarcol.toml resolve --corner
ss_cold` on the netlists of its day (2026-12-25).

| attempt | design | figure (ns) | why it fell short |
|---|---|---|---|
| 1 | first draw of the core: rows stacked 125 um high, delay chain in separate rows | 8.3 (EN to DOUT 12.9) | LP and LN carried 37 to 41 fF of wiring, OP and ON 81 fF; the latch's pull-down is limited by its tail current, so the heavier node falls slowly |
| 2 | pair rows folded so their drains meet, injection pair beside the loads, minimum-width tracks | 6.3 (EN to DOUT 10.9) | LP and LN still 25 to 27 fF, OP and ON 49 to 51 fF |
| 3 | compact latch block (latch, equalizer, reset and SR inputs in two mirrored rows over the logic row), SR output gates in the logic row | 5.00 (EN to DOUT 8.4) | LP and LN 17 to 19 fF of wiring, and the shared diffusions of the equalizer's dummies put about 20 um of junction perimeter on each; the +1 mV case must pull down LN, which carries the 20 fF load |
| 4 | latch block drawn by hand in four mirrored strips (LP and LN on local interconnect, 3.9 and 4.0 fF), injection pair beside it, OP and ON spines clear of EQ, shared diffusions in the analog rows, SR detector 0.84 wide, delay chain L 0.8 | 3.85 (EN to DOUT 6.8) | met |

The schematic with 10 fF on LP and LN and 46 fF on OP and ON resolves in 3.83 ns.
A wider latch tail shortens the figure (on attempt 3's extracted netlist, tail
3/0.3 gave 0.6 ns less than 0.75/0.3) but raises the latch's share of the offset
sigma, which already leads the budget; a tail switched on at release was tried and
rejected (offset_2to1 2.4 mV). Sharper EQ and EQB edges (drivers twice as wide)
changed the figure by less than 0.05 ns.

Attempt 4 meets the row on the extracted core (`signoff sim sweeps/extracted.toml
resolve`, 2026-12-25). Its netlist showed where the rest of the time had gone: the
injection nodes IP and IN (0.7 ns, 17 fF each across the loads row), EQ's coupling
to the injection pair's gates (0.4 ns) and the SR stage's two 0.42 um devices in
series (0.1 ns).

Attempt 5, the two-stage comparator (doc/attempts/offset_sigma.md, attempts 7 and
8; latch unchanged, equalizer twice as wide, LP and LN 5.9 fF of wiring on the
redrawn core): 2.97 ns on the schematic and 2.92 to 3.12 ns on the drawn core,
extracted (`signoff sim signoff/yarcol.toml resolve --corner ss_cold`,
2026-12-26), within the design target of 3.2 ns. The second stage gives the
latch a larger start, which more than pays for the heavier LP and LN.
