# Corner crossings of the block benches

Made on 2026-12-25 by `make crossings SIM_JOBS=2`, which ran:

    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --schematic --samples 0 -j 2 --corner x_ss_cold,x_ss_rc_low --at temp=-20 --out build/crossings/cold
    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --schematic --samples 0 -j 2 --corner x_ff_hot_low,x_ff_rc_high --at temp=85 --out build/crossings/hot

Every figure is simulated on the schematic netlists (xschem cells with estimated wire loads, no extraction), from commit 6d135d6 with uncommitted changes to signoff/pending (netlist digest 5111e926ece7).
The runs took 7.4 CPU minutes in 3.8 minutes of wall time.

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
| settle | rl_settle: rl_settle_mv | 0.0837 | 0.0817 | 0.0756 | 0.0952 | at most 0.2 mV | met |
| settle | cl_settle: cl_settle_mv | 0.02 | 0.0154 | 0.0145 | 0.0161 | at most 0.2 mV | met |
| thresholds | thresholds: thr_err_mv | 0.0155 | 0.05375 | 0.7057 | 0.6068 | at most 1 mV | met |
| thresholds | dh_step: dh_step_err_mv | 1.435 (missed) | 1.417 (missed) | 0.1675 | 2.708 (missed) | at most 0.2 mV | missed at x_ss_cold, x_ff_hot_low, x_ss_rc_low |
| thresholds | dac_singular: singular_lines | 0 | 0 | 0 | 0 | at most 0 lines | met |
| bias_startup | bias_startup: t_bias_ns | 89.77 | 97.9 | 97.62 | 89.77 | at most 200 ns | met |
| preamp_op | preamp_tail: tail_vsd_v | 0.2309 | 0.5243 | 0.6791 | 0.2309 | at least 0.15 V | met |
| preamp_op | preamp_pair: pair_vsd_v | 0.335 | 0.1526 | 0.1722 | 0.335 | at least 0.1 V | met |
| resolve | resolve: t_resolve_ns | 3.482 | 1.318 | 0.9837 | 3.482 | at most 4 ns | met |
| resolve | resolve_stretch: t_resolve_ns | 3.482 (missed) | 1.318 | 0.9837 | 3.482 (missed) | at most 2 ns | missed at x_ss_cold, x_ss_rc_low (stretch) |
| resolve | resolve_frame: t_en_dout_ns | 5.453 | 2.876 | 2.28 | 5.453 | at most 10 ns | met |
| eq_latch | eq_residual: eq_residual_mv | 0.3375 (missed) | 0.2086 (missed) | 0.4812 (missed) | 0.3375 (missed) | at most 0.1 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| eq_latch | eq_repeats: repeats | 0 | 0 | 0 | 0 | at most 0 | met |
| eq_latch | eq_release: release_input_mv | 0.5218 (missed) | 0.8957 (missed) | 0.876 (missed) | 0.5218 (missed) | at most 0.5 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| offset | offset_2to1: offset_abs_mv | 0.75 | 1 | 1.125 | 0.75 | at most 2 mV | met |
| noise | noise: noise_mv_rms | 0.3151 | 0.4301 | 0.4724 | 0.3151 | at most 0.6 mV | met |
| noise | noise_stretch: noise_mv_rms | 0.3151 (missed) | 0.4301 (missed) | 0.4724 (missed) | 0.3151 (missed) | at most 0.3 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low (stretch) |

Missed at the crossings:

- dh_step (thresholds.dh_step_err_mv, at most 0.2 mV): x_ss_cold, x_ff_hot_low, x_ss_rc_low.
- resolve_stretch (resolve.t_resolve_ns, at most 2 ns) (stretch): x_ss_cold, x_ss_rc_low.
- eq_residual (eq_latch.eq_residual_mv, at most 0.1 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- eq_release (eq_latch.release_input_mv, at most 0.5 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- noise_stretch (noise.noise_mv_rms, at most 0.3 mV) (stretch): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
