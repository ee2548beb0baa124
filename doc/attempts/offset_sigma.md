# offset_sigma: comparator offset sigma, 40 samples at tt, limit 5 mV (goal 4.0)

Bench offset, row offset_sigma (signed offset at CM 0.32 V, loads 10/20 fF): on the
schematic core up to attempt 5, on the drawn core extracted from attempt 6. Attempt
6's loads at 0.8 ran on copies of the whole run's extracted offset decks with the
four cross-coupled fingers widened in the netlist (2026-12-26), not on a redrawn
core.

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | preamp gain 0.77, injection 2.5 uA, latch 1/0.3 and 2/0.3 | about 16 (20 samples, many at the search window's edge) | the latch's own mismatch reached the input almost unreduced |
| 2 | gain 2.4 cross-coupled loads, injection 4.6 uA, latch 4/0.3 and 8/0.3 | 7.98 with the search capped at 16 mV; 9.82 once the search widens to 64 mV (four samples from 18.6 to 32.0 mV) | hand estimate at the input: latch about 4, pair 2.0, loads 1.9 (area cut fourfold for settling), injection 1.1, and the small lvt equalizer and dummies through the release charge, not estimated |

| 3 | pair 96/0.18 nf 16, diode loads 5.25/0.7, cross-coupled 4.2/0.7, injection 12/0.25, latch tail 0.5/0.3, preamp output reset after each decision | 4.74 (schematic, 1 to 2 fF wire estimates) | per group (1 mV gate sources): pair 2.0, latch PMOS 2.0, latch NMOS 1.7, loads 1.7, cross-coupled 1.5, injection 0.7 mV |
| 4 | loads 7.5/1, cross-coupled 6/1, injection 18/0.25 | 4.14 at tail 0.5 (schematic, 1 to 2 fF); 4.60 with the pair at 128/0.18 and 4.93 on the drawn core extracted (tail 0.75) | the latch halves still lead (2.1 and 2.5 mV); a wider latch (6/0.3, 12/0.3) doubled their shift per millivolt (5.71); a wider injection pair left it unchanged; the drawn core's 17 to 19 fF on LP and LN then forced a stronger tail (5.3 at tail 1 with those loads) |
| 5 | cross-coupled loads at 0.7 of the diode (5.2/1) for line settling, latch tail 0.75/0.3, the drawn core's loads on the schematic (46 fF OP/ON, 20 fF LP/LN) | 5.61 (schematic), 5.85 (drawn core extracted) | less preamp gain ahead of the latch (about 4 against 5) raises the latch's share; 0.6 of the diode gave 6.26 |
| 6 | present: attempt 5 with neutralizing MIMs from each line to the other pair device's drain (for rl_settle), drawn core extracted; then the cross-coupled loads back at 0.8 of the diode (3.0 um a finger), since the MIMs keep the preamp's slow output off the lines | 6.07 as landed; 5.60 with the loads at 0.8 | the MIMs' 9 fF on each output slows the preamp; at 0.8 the offset search at ss_cold came out undecided in one of its six 2:1 cases, so 0.8 was not taken |

The share of each group is kept current in doc/comparator.md (`make
mismatch-shares`).

Next directions: more gain ahead of the latch without slowing the preamp (a
second preamp stage, or a faster load with the positive feedback kept), a latch
PMOS of lower gm per current (longer L, narrower W), and a drawn latch block with
under 10 fF on LP and LN so that the tail can stay small.

Attempts 7 to 11 revise the comparator with a second gain stage (cells/preamp2.sch)
between the preamp and the latch, each run `signoff sim signoff/yarcol.toml offset
--corner tt --schematic --samples 40` on the schematic core without wire estimates
(2026-12-26); the whole run's figure on the drawn core, extracted, is in signoff/pending
or the README.

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 7 | preamp2: pair 24/0.18, diode loads 3.75/1, cross-coupled 2.6/1 (0.7), 5 uA tail; PR resets both stages; equalizer twice as wide, EQB driver 5 um | 3.72 | met; `make mismatch-shares` at the same design: input pair 1.99, preamp loads 1.00 and 0.76, preamp2 pair 1.67, its loads 0.59 and 0.48, injection 0.31, latch NMOS 1.03, latch PMOS 1.21, root-sum-square 3.40 mV; the preamp pair's V_SD fell to 0.087 V at fs, 85 C, 1.71 V |
| 8 | attempt 7 with the preamp's loads as nfet_01v8_lvt (pair headroom at fs, 85 C), stage resets W = 2, pfet dummies 1.26 | 4.09 | the lvt loads' coefficient is 1.6 times the regular nfet's; and the EN-pulsed settle bench read 0.24 mV at ss_cold (limit 0.2) |
| 9 | attempt 8 with the preamp's cross-coupled loads at 0.5 of the diode (3.75/1), for settling | 5.03 | the preamp's gain falls, and every later stage's share rises with it; rejected |
| 10 | cross-coupled loads at 0.6 (4.5/1); the same with preamp2's pair at 36/0.18 | 4.47; 4.40 | the same, less; rejected when removing the neutralizing MIMs settled the lines at 0.7 (attempt 11) |
