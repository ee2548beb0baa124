# Corner crossings of the block benches

Made on 2026-12-26 by `make crossings SIM_JOBS=2`, which ran:

    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --samples 0 -j 2 --corner x_ss_cold,x_ss_rc_low --at temp=-20 --out build/crossings/cold
    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --samples 0 -j 2 --corner x_ff_hot_low,x_ff_rc_high --at temp=85 --out build/crossings/hot

Every figure is simulated with the comparator core drawn and extracted with capacitance (layout/comparator_core.tcl) and every other cell as its xschem schematic with its wire estimates, from commit 92574da with no uncommitted change to the sources (netlist digest 5f89a0fa4053).
The runs took 59.9 CPU minutes in 36.6 minutes of wall time.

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
| settle | rl_settle: rl_settle_mv | 0.0916 | 0.1172 | 0.1023 | 0.0961 | at most 0.2 mV | met |
| settle | cl_settle: cl_settle_mv | 0.0513 | 0.0331 | 0.0372 | 0.0524 | at most 0.2 mV | met |
| settle | split_settle: split_settle_mv | 0.0481 | 0.0615 | 0.0561 | 0.0528 | at most 0.2 mV | met |
| settle | rl_settle_pulsed: rl_settle_pulsed_mv | 0.4649 (missed) | 0.1168 | 0.1162 | 0.5741 (missed) | at most 0.2 mV | missed at x_ss_cold, x_ss_rc_low |
| settle | cl_settle_pulsed: cl_settle_pulsed_mv | 0.1235 | 0.092 | 0.0945 | 0.1319 | at most 0.2 mV | met |
| thresholds | thresholds: thr_err_mv | 0.0857 | 0.08235 | 0.093 | 0.0394 | at most 1 mV | met |
| thresholds | dh_step: dh_step_err_mv | 2.306 (missed) | 2.333 (missed) | 1.793 (missed) | 3.104 (missed) | at most 0.2 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| thresholds | dac_singular: singular_lines | 0 | 0 | 0 | 0 | at most 0 lines | met |
| bias_startup | bias_startup: t_bias_ns | 64.01 | 68.99 | 68.98 | 64.01 | at most 200 ns | met |
| preamp_op | preamp_tail: tail_vsd_v | 0.2373 | 0.5331 | 0.6875 | 0.2373 | at least 0.15 V | met |
| preamp_op | preamp_pair: pair_vsd_v | 0.4246 | 0.2468 | 0.2662 | 0.4246 | at least 0.1 V | met |
| preamp_op | preamp2_tail: tail2_vsd_v | 0.2636 | 0.629 | 0.7838 | 0.2636 | at least 0.15 V | met |
| preamp_op | preamp2_pair: pair2_vsd_v | 0.7934 | 0.5248 | 0.5487 | 0.7934 | at least 0.1 V | met |
| preamp_op | preamp_pair_hot: pair_vsd_v | 0.4246 | 0.2468 | 0.2468 | 0.4246 | at least 0.1 V | met |
| preamp_op | preamp_tail_hot: tail_vsd_v | 0.2373 | 0.5331 | 0.5331 | 0.2373 | at least 0.15 V | met |
| preamp_op | preamp2_hot: tail2_vsd_v | 0.2636 | 0.629 | 0.629 | 0.2636 | at least 0.15 V | met |
| resolve | resolve: t_resolve_ns | 3.378 | 1.876 | 1.465 | 3.378 | at most 4 ns | met |
| resolve | resolve_stretch: t_resolve_ns | 3.378 (missed) | 1.876 | 1.465 | 3.378 (missed) | at most 2 ns | missed at x_ss_cold, x_ss_rc_low (stretch) |
| resolve | resolve_frame: t_en_dout_ns | 6.437 | 4.207 | 3.387 | 6.437 | at most 10 ns | met |
| eq_latch | eq_residual: eq_residual_mv | 0.02171 | 0.03402 | 0.04082 | 0.02171 | at most 0.1 mV | met |
| eq_latch | eq_repeats: repeats | 0 | 0 | 0 | 0 | at most 0 | met |
| eq_latch | eq_release: release_input_mv | 0.5871 (missed) | 0.4071 | 0.5232 (missed) | 0.5871 (missed) | at most 0.5 mV | missed at x_ss_cold, x_ff_rc_high, x_ss_rc_low |
| eq_latch | eq_residual_hot: eq_residual_mv | 0.02171 | 0.04082 | 0.04082 | 0.02171 | at most 0.1 mV | met |
| eq_latch | eq_repeats_hot: repeats | 0 | 0 | 0 | 0 | at most 0 | met |
| eq_latch | eq_release_hot: release_input_mv | 0.5871 (missed) | 0.5232 (missed) | 0.5232 (missed) | 0.5871 (missed) | at most 0.5 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| offset | offset_2to1: offset_abs_mv | 0.375 | 0.75 | 0.875 | 0.375 | at most 2 mV | met |
| offset | offset_2to1_hot: offset_abs_mv | 0.375 | 0.875 | 0.875 | 0.375 | at most 2 mV | met |
| noise | noise: noise_mv_rms | 0.1304 | 0.2656 | 0.2867 | 0.1304 | at most 0.6 mV | met |
| noise | noise_stretch: noise_mv_rms | 0.1304 | 0.2656 | 0.2867 | 0.1304 | at most 0.3 mV | met (stretch) |

Missed at the crossings:

- rl_settle_pulsed (settle.rl_settle_pulsed_mv, at most 0.2 mV): x_ss_cold, x_ss_rc_low.
- dh_step (thresholds.dh_step_err_mv, at most 0.2 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- resolve_stretch (resolve.t_resolve_ns, at most 2 ns) (stretch): x_ss_cold, x_ss_rc_low.
- eq_release (eq_latch.release_input_mv, at most 0.5 mV): x_ss_cold, x_ff_rc_high, x_ss_rc_low.
- eq_release_hot (eq_latch.release_input_mv, at most 0.5 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
