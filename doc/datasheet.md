# Yarcol column: datasheet

Charge-domain compute-in-memory column on sky130A, 1.8 V: sixteen stored binary
weights multiply sixteen binary activations, and a 5-bit successive-approximation
converter with an equalized latch gives the count of products that are 1 (0 to 16)
as its exact code at 5 MS/s.

Unless a line says otherwise, every figure is from `signoff sim
signoff/yarcol.toml` runs of 2026-12-26 on the two-stage comparator (at d427db4,
whose circuit is that of this datasheet): the comparator's benches at every
corner, 40 offset samples and the power bench; the codes and model rows are
from the whole run `signoff run signoff/yarcol.toml` in `.ci/run` on a clean
clone of 92574da. The comparator core is drawn and extracted with capacitance
(layout/comparator_core.tcl) and every other cell is its xschem schematic with
junction areas and wire estimates. Each figure says whether it comes from that
extracted core, from a schematic, or from the real-number model. Sections 4,
8 and 11 keep figures of the single-stage comparator's whole run (7fd9967) where
they say so.

## 1. Features

- Exact codes for every count 0 to 16 and read-back of the stored weights, at
  all five corners, drawn core extracted.
- Equalized latch: the latch starts each decision on its own metastable point,
  so a 2:1 imbalance of its output loads costs 0.875 mV of offset at the
  comparator's input at worst, and 0.61 mV at the latch's own injection
  inputs, where a rail-precharged latch with the same devices is 196 mV off
  (section 7).
- Two gain stages ahead of the latch: offset sigma 3.85 mV (40 samples, tt;
  offset bench: inputs held through 1 kohm, a 100 mV decision before each
  trip search, latch loads 10/20 fF, mean of both previous decisions), noise
  0.29 mV rms at worst.
- Ratiometric: the array's plates and the DAC switch from the same supply.
- 5 MS/s from a 40 MHz clock, 122.4 uW at tt (count 15) with the synthesised
  control as plain kit netlists (no cell wiring or routing); 139.5 uW with the
  routed control on the single-stage comparator (`make routed`, doc/logic.md);
  the specification's 120 uW is not met yet.
- Comparator core drawn: 3570 um^2 (31.1 x 114.8 um).

## 2. Key parameters

The table gives the column's main figures; section 5 has them over corners.

| parameter | value | source |
|---|---|---|
| resolution | 5 bits, counts 0 to 16 | |
| conversion rate | 5 MS/s, 8 cycles of a 40 MHz clock | |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C | specification |
| unit capacitor Cu | 9.245 fF (cap_mim_m3_1, 2 um square) | kit model |
| column step | VDD x Cu/C_CL = 36.7 to 37.9 mV a count over the corners (line fit) | model bench, whole run |
| wrong codes, counts 0..16 and read-back | 0 at every corner | column, extracted core |
| comparator offset, latch loads 2:1 | 0.875 mV at worst | offset, extracted core |
| comparator offset sigma, 40 samples, tt | 3.85 mV (offset bench: inputs held through 1 kohm, a 100 mV decision before each trip search, latch loads 10/20 fF, mean of both previous decisions) | offset, extracted core |
| comparator noise | 0.287 mV rms at worst | noise (.noise estimate, two parts), extracted core |
| resolve, 1 mV from EQ release, ss_cold | 3.38 ns | resolve, extracted core |
| power at 5 MS/s, tt | 122.4 uW (count 15), 98.8 uW (count 16) with the synthesised control as plain kit netlists (no cell wiring or routing); 139.5 uW (count 15) with the routed control on the single-stage comparator; specification 120 uW, not met | power, extracted core, synthesised control (whole run); power_routed (`make routed`, doc/logic.md) |
| comparator core area | 3570 um^2 | signoff/comparator_core.toml |
| control, routed | 74.9 um square, 241 logic cells | flow (doc/logic.md) |

## 3. Pins

The column's pins, as the control (rtl/sar_ctrl.sv) and the model
(model/column_model.sv) have them.

| pin | direction | function |
|---|---|---|
| CLK | in | 40 MHz clock; a conversion takes 8 cycles |
| RST_N | in | asynchronous reset, low active |
| RUN | in | converts while high; the bias is off while low |
| ACT[15:0] | in | activations, sampled in the reset cycle of each conversion |
| WE, WADDR[3:0], WDATA | in | weight write, one row every second cycle, only while RUN is low; WE in the cycle after an accepted write is refused |
| IBIAS | in | 2.5 uA bias current sink |
| CODE[4:0] | out | the count of the last conversion |
| VALID | out | high for one cycle when CODE is updated |
| WERR | out | set by a refused write (WE while RUN is high, or in the cycle after an accepted write); cleared by the next accepted write |
| VDD, VSS | supply | 1.71 to 1.89 V |

## 4. Timing

A conversion takes eight cycles of CLK while RUN is high; the table gives what
each cycle does.

| cycle | what happens |
|---|---|
| phi0 | reset: CL and RL to 0 V, ACT sampled |
| phi1 | evaluate: the active rows lift their plates, the DAC steps to 10000 and the half unit falls (RL = 620 mV at tt) |
| phi2 | first EN pulse: MSB decision |
| phi3 to phi6 | each registers the last bit and sets the next trial; EN decides bits 3 to 0 |
| phi7 | bit 0 registered, CODE and VALID updated |

Within each 12.5 ns EN pulse the latch equalizes, then decides; DOUT must be at
full level within 10 ns of EN rising. The table gives the comparator's times on
the extracted core (bench resolve, 1 mV input, both previous decisions).

| corner | EN to EQ release (ns) | release to DOUT (ns) | EN to DOUT (ns) |
|---|---|---|---|
| tt | 2.27 | 1.60 to 1.86 | 3.87 to 4.14 |
| ss_cold, -20 C | 2.97 | 3.67 to 3.87 | 6.64 to 6.84 |
| ss_cold, 85 C | 3.14 | 1.91 to 2.05 | 5.06 to 5.19 |
| ff_hot | 1.84 | 1.08 to 1.33 | 2.93 to 3.17 |
| sf_cold | 2.73 | 3.35 to 3.55 | 6.08 to 6.28 |
| fs_cold | 2.39 | 2.59 to 2.93 | 4.98 to 5.32 |

## 5. Electrical characteristics

Each row is the row of the specification or of the project's own review, with
its worst value over the five corners (tt 1.8 V 27 C; ss_cold 1.71 V -20 C,
passives high; ff_hot 1.89 V 85 C, passives low; sf_cold and fs_cold 1.71 V
-20 C), its value at tt, and its limit.

| row | quantity | min | tt | max | limit | bench |
|---|---|---|---|---|---|---|
| codes | wrong codes, counts 0..16 and read-back | 0 | 0 | 0 | 0 | column, extracted core |
| codes_schematic | the same, schematic twin of the core | 0 | 0 | 0 | 0 | column_schematic |
| offset_2to1 | offset, latch loads 2:1 (mV, both orders, CM 0.02/0.32/0.62 V) | 0.250 | 0.375 | 0.875 | 2 | offset, extracted core |
| noise | input noise, .noise estimate, two parts (mV rms) | 0.130 | 0.189 | 0.287 | 0.6 | noise, extracted core |
| resolve | 1 mV to full level from EQ release (ns, ss_cold at -20 and 85 C) | 2.12 | - | 3.38 | 4 | resolve, extracted core |
| resolve_frame | EN rising to DOUT at full level (ns) | 3.06 | 4.21 | 6.44 | 10 | resolve, extracted core |
| thresholds | trial level against the count midpoint (mV) | 0.001 | 0.050 | 0.089 | 1 | thresholds |
| dh_step | half-unit step against -20 mV x VDD/1.8 (mV) | 1.69 | 2.39 | 3.33 | 0.2 (not met) | thresholds |
| rl_settle | reference line 10 ns after phi1, EN held low (mV) | 0.084 | 0.098 | 0.125 | 0.2 | settle, extracted core |
| cl_settle | column line at phi2, EN held low (mV) | 0.041 | 0.045 | 0.054 | 0.2 | settle, extracted core |
| eq_residual | LP - LN just before EQ falls (mV) | 0.002 | 0.024 | 0.055 | 0.1 | eq_latch, extracted core |
| eq_release | zero-input release residue at the input (mV) | 0.025 | 0.642 | 1.509 | 0.5 (not met) | eq_latch, extracted core |
| preamp_tail | preamp tail V_SD at CM 0.62 V (V) | 0.223 | 0.447 | 0.688 | at least 0.15 | preamp_op |
| preamp_pair | input pair V_SD at CM 0.006 V (V) | 0.266 | 0.355 | 0.494 | at least 0.1 | preamp_op |
| bias_startup | RUN to tail current within 1 % (ns) | 61.4 | 66.3 | 69.0 | 200 | bias_startup |
| cell_write | failed weight writes | 0 | 0 | 0 | 0 | cell_write |
| model_vcol | model against transistors, column voltage (mV) | 1.73 | 1.98 | 2.39 | 5 | model, extracted core |
| model_codes | model against transistors, codes that differ | 0 | 0 | 0 | 0 | model, extracted core |
| offset_sigma | offset sigma, 40 fixed-seed samples (mV; offset bench: inputs held through 1 kohm, a 100 mV decision before each trip search, latch loads 10/20 fF, mean of both previous decisions) | | 3.85 | | 5 | offset, extracted core |
| power | supply power at 5 MS/s, count 15 / count 16 (uW; synthesised control as plain kit netlists, no cell wiring or routing; 139.5 at count 15 with the routed control on the single-stage comparator) | | 122.4 / 98.8 | | 120 (not met) | power, extracted core, synthesised control (whole run); 139.5: power_routed (`make routed`, doc/logic.md) |

## 6. Comparator: offset and noise by device group

The offset sigma splits by device group as below (1 mV gate sources in a copy
of the offset bench, times each device's threshold sigma; `make
mismatch-shares`, 2026-12-26, schematic core of the first two-stage sizing,
with regular-nfet preamp loads, whose lvt successors carry about 1.6 and
1.2 mV; doc/comparator.md, section 2).

| group | W/L (um) | share at the input (mV) |
|---|---|---|
| input pair | 96/0.18 | 1.99 |
| preamp diode loads | 7.5/1 | 1.00 |
| preamp cross-coupled loads | 5.2/1 | 0.76 |
| preamp2 pair | 24/0.18 | 1.67 |
| preamp2 diode loads | 3.75/1 | 0.59 |
| preamp2 cross-coupled loads | 2.6/1 | 0.48 |
| injection pair | 18/0.25 | 0.31 |
| latch NMOS | 4/0.3 | 1.03 |
| latch PMOS | 8/0.3 | 1.21 |
| steering switches, equalizer | 0.42/0.15, 2.52/0.15 | under 0.01 each |
| root-sum-square (thresholds only) | | 3.40 |

The noise bench gives two parts: the stages' noise over the decision window,
and the equalizer's, injection pair's and latch's noise sampled when EQ
releases, over its full bandwidth, both referred by the gain a transient
measures at the decision (mV rms at the input, extracted core, `signoff sim signoff/yarcol.toml noise` at every corner, 2026-12-26):

| corner | total | stages' part | sampled part | decision gain |
|---|---|---|---|---|
| tt | 0.189 | 0.149 | 0.116 | 3.31 |
| ss_cold | 0.130 | 0.125 | 0.038 | 8.31 |
| ff_hot | 0.287 | 0.182 | 0.221 | 2.18 |
| sf_cold | 0.131 | 0.125 | 0.040 | 7.78 |
| fs_cold | 0.139 | 0.129 | 0.053 | 6.20 |

## 7. Equalized latch against its rail-precharged twin

cells/eq_latch_rail.sch is eq_latch with the same devices and sizes and no
equalizer: LP and LN are precharged to VDD while EN is low. `make metastable`
(doc/metastable.md, schematic, tt) fits each latch's metastable line from
ngspice trajectories at 10/20 fF loads and searches each latch's trip against
the load ratio, with ideal sources on its injection inputs.

The two latches' metastable lines at 10/20 fF nearly coincide: LN = 0.927 LP +
0.055 V for eq_latch and 0.912 LP + 0.067 V for the twin, crossing LP = LN at
0.758 and 0.754 V. The equalizer changes where a decision starts, not the line:
eq_latch starts at 0.758 V on both nodes, on its separatrix within the fit's
0.2 mV resolution; the twin starts at the rail, 42 mV from it. The trip between
the injection inputs follows the start's distance (ideal OP - ON sources, not
referred through the two gain stages):

| loads LP/LN (fF) | eq_latch (mV) | rail-precharged twin (mV) |
|---|---|---|
| 10/10 | -0.02 | -0.02 |
| 10/20 | +0.61 | +196.4 |
| 20/10 | -0.61 | -196.4 |
| 10/30 | +0.95 | beyond +200 (bench range) |
| 30/10 | -0.95 | beyond -200 (bench range) |

![Metastable lines](metastable_lines.png)

![Offset against load ratio](metastable_offset.png)

## 8. Transfer

Code and column voltage at the MSB decision against count, every conversion of
the column bench's sequence at every corner (doc/transfer.csv, written by
tools/transfer_table.py from the whole run; extracted core).

![Transfer](transfer.png)

## 9. Power by block

The power bench converts counts 15 and 16 at tt with the control as 140 kit
cells (synthesised netlist, the cells as plain kit netlists without their own
wiring, no routing) and splits the supply current (the whole run of 92574da in
`.ci/run`, two-stage comparator drawn and extracted):

| part | count 15 (uW) | count 16 (uW) |
|---|---|---|
| analog (array, DAC, comparator, bias) | 75.8 | 60.7 |
| line and DAC buffers | 7.6 | 2.9 |
| control logic | 31.7 | 27.8 |
| clock | 7.3 | 7.3 |
| total | 122.4 | 98.8 |

Against the single-stage comparator (66.1 uW analog at count 15) the analog part
grew by preamp2's 5 uA (9 uW) and about 1 uW more injection current; the
specification's 120 uW is not met, and the row stands in signoff/pending with
its attempts (doc/attempts/power.md). With the routed control and its clock
tree the single-stage column drew 139.5 uW at count 15 (`make routed`,
doc/logic.md); that was not re-run.

## 10. Area and layout

| block | area | source |
|---|---|---|
| comparator core, drawn | 3570 um^2 (31.1 x 114.8 um) | signoff/comparator_core.toml (DRC clean, LVS match) |
| control sar_ctrl, routed | 74.9 x 74.9 um | flow (doc/logic.md) |

The array and the DAC are not drawn yet.

![Comparator core](comparator_core_layout.png)

## 11. Model

model/column_analog.sv holds the column's analog part as its charge equations
(doc/model.md); model/column_model.sv puts rtl/sar_ctrl.sv around it with the
column's pins. Its parameters come from short block simulations at each corner
(bench model):

| corner | Cu/C_CL | e_CL (mV) | Cu/C_RL | e_RL (mV) | V_os (mV) | codes that differ | worst V_CL difference (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.02085 | -11.67 | 0.02062 | -2.04 | -0.375 | 0 | 3.59 |
| ss_cold | 0.02147 | -14.45 | 0.02113 | -1.58 | -0.375 | 0 | 4.04 |
| ff_hot | 0.02007 | -8.18 | 0.01998 | -2.65 | -0.375 | 0 | 3.05 |
| sf_cold | 0.02080 | -12.25 | 0.02054 | -1.92 | -0.375 | 0 | 3.84 |
| fs_cold | 0.02090 | -13.69 | 0.02059 | -1.70 | -0.375 | 0 | 4.17 |

The model's own codes match the counts 0 to 16 at every corner (model_own); the
planted fault dac_msb_unit (one MSB unit of the DAC on VSS) moves them.

## 12. Open items

Rows and parts not met are listed with their best figures in signoff/pending:
power, dh_step, rl_settle_pulsed, eq_release, eq_release_hot, cm_step,
routed_power and gate_step.
