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

The schematic with 10 fF on LP and LN and 46 fF on OP and ON resolves in 3.83 ns.
A wider latch tail shortens the figure (on attempt 3's extracted netlist, tail
3/0.3 gave 0.6 ns less than 0.75/0.3) but raises the latch's share of the offset
sigma, which already leads the budget; a tail switched on at release was tried and
rejected (offset_2to1 2.4 mV). Sharper EQ and EQB edges (drivers twice as wide)
changed the figure by less than 0.05 ns.

Next directions: gate and drain contacts of the latch block in one channel a
row with shared drains, so that LP and LN carry under 10 fF; the equalizer's
dummies on their own diffusion.
