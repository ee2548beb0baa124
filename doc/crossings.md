# Corner crossings of the block benches

Made on 2026-12-26 by `make crossings SIM_JOBS=2`, which ran:

    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --samples 0 -j 2 --corner x_ss_cold,x_ss_rc_low --at temp=-20 --out build/crossings/cold
    signoff sim sweeps/crossings.toml cell_write settle thresholds bias_startup preamp_op resolve eq_latch offset noise --samples 0 -j 2 --corner x_ff_hot_low,x_ff_rc_high --at temp=85 --out build/crossings/hot

Every figure is simulated with the comparator core drawn and extracted with capacitance (layout/comparator_core.tcl) and every other cell as its xschem schematic with its wire estimates, from commit 7fd9967 with no uncommitted change to the sources (netlist digest d7789a0815c5).
The runs took 12.4 CPU minutes in 6.2 minutes of wall time.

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
| settle | rl_settle: rl_settle_mv | 0.0979 | 0.0169 | 0.081 | 0.0129 | at most 0.2 mV | met |
| settle | cl_settle: cl_settle_mv | 0.065 | 0.0385 | 0.0361 | 0.0706 | at most 0.2 mV | met |
| thresholds | thresholds: thr_err_mv | 0.03745 | 0.02142 | 0.038 | 0.0399 | at most 1 mV | met |
| thresholds | dh_step: dh_step_err_mv | 1.526 (missed) | 1.8 (missed) | 1.178 (missed) | 2.321 (missed) | at most 0.2 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| thresholds | dac_singular: singular_lines | 0 | 0 | 0 | 0 | at most 0 lines | met |
| bias_startup | bias_startup: t_bias_ns | 89.78 | 97.9 | 97.63 | 89.77 | at most 200 ns | met |
| preamp_op | preamp_tail: tail_vsd_v | 0.2309 | 0.5243 | 0.6791 | 0.2309 | at least 0.15 V | met |
| preamp_op | preamp_pair: pair_vsd_v | 0.335 | 0.1526 | 0.1722 | 0.335 | at least 0.1 V | met |
| resolve | resolve: t_resolve_ns | 3.869 | 1.699 | 1.334 | 3.866 | at most 4 ns | met |
| resolve | resolve_stretch: t_resolve_ns | 3.869 (missed) | 1.699 | 1.334 | 3.866 (missed) | at most 2 ns | missed at x_ss_cold, x_ss_rc_low (stretch) |
| resolve | resolve_frame: t_en_dout_ns | 6.837 | 3.926 | 3.177 | 6.835 | at most 10 ns | met |
| eq_latch | eq_residual: eq_residual_mv | 0.07647 | 0.0068 | 0.05903 | 0.07596 | at most 0.1 mV | met |
| eq_latch | eq_repeats: repeats | 0 | 0 | 0 | 0 | at most 0 | met |
| eq_latch | eq_release: release_input_mv | 2.441 (missed) | 1.645 (missed) | 1.629 (missed) | 2.435 (missed) | at most 0.5 mV | missed at x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low |
| offset | offset_2to1: offset_abs_mv | 0.375 | 0.875 | 1.125 | 0.375 | at most 2 mV | met |
| noise | noise: noise_mv_rms | 0.2939 | 0.4417 | 0.4836 | 0.2942 | at most 0.6 mV | met |
| noise | noise_stretch: noise_mv_rms | 0.2939 | 0.4417 (missed) | 0.4836 (missed) | 0.2942 | at most 0.3 mV | missed at x_ff_hot_low, x_ff_rc_high (stretch) |

Missed at the crossings:

- dh_step (thresholds.dh_step_err_mv, at most 0.2 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- resolve_stretch (resolve.t_resolve_ns, at most 2 ns) (stretch): x_ss_cold, x_ss_rc_low.
- eq_release (eq_latch.release_input_mv, at most 0.5 mV): x_ss_cold, x_ff_hot_low, x_ff_rc_high, x_ss_rc_low.
- noise_stretch (noise.noise_mv_rms, at most 0.3 mV) (stretch): x_ff_hot_low, x_ff_rc_high.
