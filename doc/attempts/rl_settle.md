# rl_settle on the drawn core: reference line 10 ns after phi1, limit 0.2 mV

The row is met on the schematic core (0.06 to 0.10 mV over the five corners). It is
recorded here because it is the one row met on the schematic that the drawn core,
extracted with capacitance, still misses, and so it keeps the layout key out of
`signoff/yarcol.toml`. Each figure is the worst corner of `signoff sim
sweeps/extracted.toml settle` on the netlists of its day (2026-12-25).

| attempt | drawn core | figure (mV) | why it fell short |
|---|---|---|---|
| 1 | compact latch rows on channel tracks (the third draw of doc/attempts/resolve.md) | 0.89 (0.42 at best) | the preamp's common source (TAIL) and outputs carried 45 fF of wire each |
| 2 | latch block drawn by hand, injection pair beside it, every other finger turned about | 0.83 (sf_cold) | TAIL still 39 fF and every finger's source on its own diffusion |
| 3 | neighbouring fingers overlap by a shared stripe, as one multi-finger device | 0.36 (ff_hot) | TAIL 39 fF of wire (OP 10, ON 11, VDD 10), OP and ON 36 fF, and the bias line VBP coupled to TAIL and to the lines |
| 4 | VBP's track moved behind the tail row's VDD track | 0.34 (ff_hot), 0.19 to 0.34 over the corners | as attempt 3 less VBP's coupling to INP and INN |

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

Next directions: a bias line stiff at high frequency without start-up charge (a
source follower or a switched pre-charge of the decoupling capacitor at RUN), and a
tail row drawn beside the pair rows so that TAIL runs on one short track.
