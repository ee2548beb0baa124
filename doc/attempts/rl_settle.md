# rl_settle on the drawn core: reference line 10 ns after phi1, limit 0.2 mV

The row was met on the schematic core (0.06 to 0.10 mV over the five corners) and
missed by the drawn core, extracted with capacitance, which kept the layout key out
of `signoff/yarcol.toml` until attempt 5. Attempts 1 to 4 give the worst corner of
`signoff sim sweeps/extracted.toml settle` (a configuration that added the layout
key, since removed) on the netlists of 2026-12-25; attempt 5 that of the whole
`signoff run signoff/yarcol.toml` with the layout key, 2026-12-26.

| attempt | drawn core | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | compact latch rows on channel tracks (the third draw of doc/attempts/resolve.md) | 0.89 (0.42 at best) | the preamp's common source (TAIL) and outputs carried 45 fF of wire each |
| 2 | latch block drawn by hand, injection pair beside it, every other finger turned about | 0.83 (sf_cold) | TAIL still 39 fF and every finger's source on its own diffusion |
| 3 | neighbouring fingers overlap by a shared stripe, as one multi-finger device | 0.36 (ff_hot) | TAIL 39 fF of wire (OP 10, ON 11, VDD 10), OP and ON 36 fF, and the bias line VBP coupled to TAIL and to the lines |
| 4 | VBP's track moved behind the tail row's VDD track | 0.34 (ff_hot), 0.19 to 0.34 over the corners | as attempt 3 less VBP's coupling to INP and INN |
| 5 | neutralizing MIMs (2 x 2 um, 9.2 fF at tt): INP to OP and INN to ON, the drain of the other line's pair device, drawn above the core's top edge (304648b) | 0.186 (ss_cold), 0.077 to 0.186 over the corners | met |

Analysis, on attempt 4's extracted netlist at ff_hot: with every parasitic
capacitor removed the row reads 0.098 mV; with the capacitance on TAIL, OP and ON
halved, 0.225 mV; with VBP's 4 fF removed, 0.246 mV. The error is charge that the
column line's 0.64 V step pushes through the input pair onto the tail and the bias
line, which then relax over tens of nanoseconds and carry RL with them through the
pair's gate capacitance. A 1 pF decoupling capacitor on VBP brings the extracted
figure to 0.19 mV (2 pF to 0.17 mV), but the bias block charges VBP from 2.5 uA:
the start-up bench with the capacitor added from VBP to VDD (copies of its decks)
reads 367 ns with 0.5 pF and 496 ns with 1 pF at ff_hot, 499 ns with 2 pF at ss_cold
and tt, against the start-up row's 200 ns (98 ns without it).

Attempt 5, on attempt 4's extracted netlist at ff_hot (2026-12-26, copies of the
settle deck with one element changed): probing VBP, TAIL, OP and ON showed that with
VBP held by 1 nF the tail is within 0.1 mV of its final level 10 ns after phi1, yet
RL still reads 0.157 mV off. The rest is the preamp's outputs: with the
cross-coupled loads their difference settles with a time constant of about 7 ns,
moving OP by +11 mV and ON by -13 mV after the 10 ns read, and each pair device's
gate-drain capacitance carries that onto its line. Ideal capacitors from each line
to the other device's drain (INN to ON, INP to OP) cancel the differential part:
5 fF gave 0.03 mV and 10 fF -0.17 mV at ff_hot (signed), and 7 fF kept all five
corners within 0.11 mV with the tail units as they are. Smaller tail units
(2/0.5 in place of 4/1, bias diode alike) shrink VBP's capacitance so that it
relaxes within the window (0.21 mV alone) but move the optimum to 5 fF, below the
kit generator's smallest MIM (2 x 2 um, 9.2 fF), so they were not taken. With the
2 x 2 um MIMs drawn and extracted the row reads 0.077 (ff_hot), 0.159 (fs_cold),
0.117 (sf_cold), 0.186 (ss_cold, capacitors high) and 0.078 mV (tt)
(`signoff run signoff/yarcol.toml`, 2026-12-26). The MIM adds about 9 fF to each
preamp output, which slows it: offset sigma on the extracted core rose from 5.85
to 6.07 mV (doc/attempts/offset_sigma.md), and resolve at ss_cold from 3.85 to
3.88 ns.

From attempt 6 the settle bench pulses EN as the column does and reads every
trial of counts 15, 16 and 8; the rows take the trials whose lines are within
a count of each other, RL 10 ns after its DAC edge and CL as EN rises, each
against its level just before the next edge (benches/settle.sp). The figures
are the worst corner of `signoff sim signoff/yarcol.toml settle` (2026-12-26).

| attempt | design | figure (mV) | why it fell short |
|---|---|---|---|
| 6 | two-stage comparator (doc/attempts/offset_sigma.md, attempts 7 and 8) with the neutralizing MIMs | 0.198 (schematic, regular preamp loads), 0.238 (lvt loads), 0.49 (drawn core extracted), all at ss_cold | after each reset the preamp's outputs creep apart for tens of nanoseconds, and the MIMs, larger than the pair's gate-drain capacitance they were to cancel, carry the creep onto the lines |
| 7 | cross-coupled loads at 0.5 and 0.6 of the diode | 0.05 and 0.12 (schematic) | met, at an offset sigma of 5.03 and 4.47 mV; rejected |
| 8 | neutralizing MIMs removed (a half-width pfet on each line with source and drain on the other output, tried instead, read 0.110) | 0.130 (schematic, ss_cold) | see the whole run |
