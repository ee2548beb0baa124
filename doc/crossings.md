# Corner crossings of the block benches

Made on 2026-12-25 by `make crossings SIM_JOBS=4`, which ran:

    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --schematic --samples 0 -j 4 --corner x_ss_cold,x_ss_rc_low --at temp=-20 --out build/crossings/cold
    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --schematic --samples 0 -j 4 --corner x_ff_hot_low,x_ff_rc_high --at temp=85 --out build/crossings/hot

Every figure is simulated on the schematic netlists (xschem cells with estimated wire loads, no extraction), from commit 2659b1a with no uncommitted change to the sources (netlist digest 053a88302143).
The runs took 7.5 CPU minutes in 2.5 minutes of wall time.

The crossings are corners that the specification's ranges allow and the locked corners do not hold:

| crossing | process | supply | temperature | resistors, capacitors | reason |
|---|---|---|---|---|---|
| x_ss_cold | ss | 1.71 V | -20 C | typical, typical | Slow and cold at low supply, passives typical: the transistors alone. |
| x_ff_hot_low | ff | 1.71 V | 85 C | typical, typical | Fast and hot at low supply, passives typical: fast leakage with the least supply headroom. |
| x_ff_rc_high | ff | 1.89 V | 85 C | high, high | Fast transistors, passives high, hot at high supply: kT noise and leakage off the floating lines rise with temperature and supply, and the DAC's half-unit error grows with the supply against fixed wire and gate capacitance. With these passives at 85 C on the schematic netlists of commit 5295ee6 (digest 95d7e0ac3abc), 1.89 V was worse than 1.71 V in the half step (0.957 against 0.294 mV), both line settlings, noise, offset and equalizer residual, and no better than even elsewhere but in resolution time, which the slow crossings bound. The low-supply side of fast and hot is x_ff_hot_low. |
| x_ss_rc_low | ss | 1.71 V | -20 C | low, low | Slow transistors, passives low, cold at low supply: least switch and tail headroom with the smallest line capacitance. |

Each bench ran once at each crossing (cell_write, settle, thresholds, bias_startup, preamp_op, resolve, eq_latch, offset, noise); the offset bench ran as a corner run, without mismatch samples. A cell shows the worst value that the bench printed there under the row's figure; rows marked stretch gate nothing.

| bench | row: figure | x_ss_cold | x_ff_hot_low | x_ff_rc_high | x_ss_rc_low | limit | status |
|---|---|---|---|---|---|---|---|
| cell_write | cell_write: write_fails | 0 | 0 | 0 | 0 | at most 0 writes | met |
| settle | rl_settle: rl_settle_mv | 0.1143 | 0.1035 | 0.0999 | 0.1234 | at most 0.2 mV | met |
| settle | cl_settle: cl_settle_mv | 0.0313 | 0.0354 | 0.0279 | 0.0406 | at most 0.2 mV | met |
| thresholds | thresholds: thr_err_mv | 0.0215 | 0.03165 | 0.03538 | 0.04105 | at most 1 mV | met |
| thresholds | dh_step: dh_step_err_mv | 1.414 (missed) | 1.422 (missed) | 0.9199 (missed) | 2.073 (missed) | at most 0.2 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| thresholds | dac_singular: singular_lines | 0 | 0 | 0 | 0 | at most 0 lines | met |
| bias_startup | bias_startup: t_bias_ns | 89.8 | 97.9 | 97.62 | 89.8 | at most 200 ns | met |
| preamp_op | preamp_tail: tail_vsd_v | 0.2309 | 0.5243 | 0.6791 | 0.2309 | at least 0.15 V | met |
| preamp_op | preamp_pair: pair_vsd_v | 0.335 | 0.1526 | 0.1722 | 0.335 | at least 0.1 V | met |
| resolve | resolve: t_resolve_ns | 3.666 | 1.479 | 1.118 | 3.666 | at most 4 ns | met |
| resolve | resolve_stretch: t_resolve_ns | 3.666 (missed) | 1.479 | 1.118 | 3.666 (missed) | at most 2 ns | missed at x_ss_cold, x_ss_rc_low (stretch) |
| resolve | resolve_frame: t_en_dout_ns | 6.289 | 3.466 | 2.765 | 6.289 | at most 10 ns | met |
| eq_latch | eq_residual: eq_residual_mv | 0.1267 (missed) | 0.05274 | 0.09271 | 0.1267 (missed) | at most 0.1 mV | missed at x_ss_cold, x_ss_rc_low |
| eq_latch | eq_repeats: repeats | 0 | 0 | 0 | 0 | at most 0 | met |
| eq_latch | eq_release: release_input_mv | 1.718 (missed) | 0.9428 (missed) | 0.9405 (missed) | 1.718 (missed) | at most 0.5 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| offset | offset_2to1: offset_abs_mv | 0.875 | 1.25 | 1.375 | 0.875 | at most 2 mV | met |
| noise | noise: noise_mv_rms | 0.3173 | 0.4333 | 0.4754 | 0.3173 | at most 0.6 mV | met |
| noise | noise_stretch: noise_mv_rms | 0.3173 (missed) | 0.4333 (missed) | 0.4754 (missed) | 0.3173 (missed) | at most 0.3 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low (stretch) |

Missed at the crossings:

- dh_step (thresholds.dh_step_err_mv, at most 0.2 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- resolve_stretch (resolve.t_resolve_ns, at most 2 ns) (stretch): x_ss_cold, x_ss_rc_low.
- eq_residual (eq_latch.eq_residual_mv, at most 0.1 mV): x_ss_cold, x_ss_rc_low.
- eq_release (eq_latch.release_input_mv, at most 0.5 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- noise_stretch (noise.noise_mv_rms, at most 0.3 mV) (stretch): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
