# Yarcol column: datasheet

Charge-domain compute-in-memory column on sky130A, 1.8 V: sixteen stored binary
weights multiply sixteen binary activations, and a 5-bit successive-approximation
converter with an equalized latch gives the count of products that are 1 (0 to 16)
as its exact code at 5 MS/s.

Unless a line says otherwise, every figure is from one whole sign-off run,
`signoff run signoff/yarcol.toml` at commit @RUNCOMMIT@ (2026-12-26, the
"whole run" below), with the comparator core drawn and extracted with
capacitance (layout/comparator_core.tcl) and every other cell as its xschem
schematic with junction areas and wire estimates. Each figure says whether it
comes from that extracted core, from a schematic, or from the real-number model.

## 1. Features

- Exact codes for every count 0 to 16 and read-back of the stored weights, at
  all five corners, drawn core extracted.
- Equalized latch: the latch starts each decision on its own metastable point,
  so a 2:1 imbalance of its output loads costs @OFF2TO1@ mV of offset at the
  input at worst, where a rail-precharged latch with the same devices is
  169 mV off at its injection inputs (section 7).
- Ratiometric: the array's plates and the DAC switch from the same supply.
- 5 MS/s from a 40 MHz clock, @POWER@ uW at tt (count 15, synthesised control).
- Comparator core drawn: @AREA@ um^2 (24.5 x 87.8 um).

## 2. Key parameters

The table gives the column's main figures; section 5 has them over corners.

| parameter | value | source |
|---|---|---|
| resolution | 5 bits, counts 0 to 16 | |
| conversion rate | 5 MS/s, 8 cycles of a 40 MHz clock | |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C | specification |
| unit capacitor Cu | 9.245 fF (cap_mim_m3_1, 2 um square) | kit model |
| column step | 37 to 40 mV a count (Cu/C_CL 0.0201 to 0.0215 over the corners) | model bench, whole run |
| wrong codes, counts 0..16 and read-back | 0 at every corner | column, extracted core |
| comparator offset, latch loads 2:1 | @OFF2TO1@ mV at worst | offset, extracted core |
| comparator offset sigma, 40 samples, tt | @SIGMA@ mV (specification 5 mV: not met) | offset, extracted core |
| comparator noise | @NOISE@ mV rms at worst | noise (.noise estimate), extracted core |
| resolve, 1 mV from EQ release, ss_cold | @RESOLVE@ ns | resolve, extracted core |
| power at 5 MS/s, tt | @POWER@ uW (count 15), @POWER16@ uW (count 16) | power, extracted core, synthesised control |
| comparator core area | @AREA@ um^2 | signoff/comparator_core.toml |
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
| WE, WADDR[3:0], WDATA | in | weight write, one row a cycle, only while RUN is low |
| IBIAS | in | 2.5 uA bias current sink |
| CODE[4:0] | out | the count of the last conversion |
| VALID | out | high for one cycle when CODE is updated |
| WERR | out | set by WE while RUN is high (no weight is written) |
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

@TIMING@

## 5. Electrical characteristics

Each row is the row of the specification or of the project's own review, with
its worst value over the five corners (tt 1.8 V 27 C; ss_cold 1.71 V -20 C,
passives high; ff_hot 1.89 V 85 C, passives low; sf_cold and fs_cold 1.71 V
-20 C), its value at tt, and its limit.

@ELECTRICAL@

## 6. Comparator: offset and noise by device group

The offset sigma splits by device group as below (1 mV gate sources in a copy
of the offset bench, times each device's threshold sigma; `make
mismatch-shares`, 2026-12-25, schematic core before the neutralizing MIMs and
the injection-node equalizer).

| group | W/L (um) | share at the input (mV) |
|---|---|---|
| input pair | 96/0.18 | 1.99 |
| diode loads | 7.5/1 | 1.02 |
| cross-coupled loads | 5.2/1 | 0.77 |
| injection pair | 18/0.25 | 0.78 |
| latch NMOS | 4/0.3 | 2.45 |
| latch PMOS | 8/0.3 | 3.07 |
| steering switches, equalizer | 0.42/0.15, 1.26/0.15 | 0.07 each |
| root-sum-square (thresholds only) | | 4.65 |

The noise bench splits its figure alike (mV rms at the input, extracted core,
whole run):

@NOISETABLE@

## 7. Equalized latch against its rail-precharged twin

cells/eq_latch_rail.sch is eq_latch with the same devices and sizes and no
equalizer: LP and LN are precharged to VDD while EN is low. `make metastable`
(doc/metastable.md, schematic, tt) fits each latch's metastable line from
ngspice trajectories at 10/20 fF loads and searches each latch's trip against
the load ratio, with ideal sources on its injection inputs.

@META@

![Metastable lines](metastable_lines.png)

![Offset against load ratio](metastable_offset.png)

## 8. Transfer

Code and column voltage at the MSB decision against count, every conversion of
the column bench's sequence at every corner (doc/transfer.csv, written by
tools/transfer_table.py from the whole run; extracted core).

![Transfer](transfer.png)

## 9. Power by block

The power bench converts counts 15 and 16 at tt with the control as 140 kit
cells (synthesised netlist, no routing) and splits the supply current:

@POWERTABLE@

With the routed control and its clock tree the column draws 139.5 uW at count
15 (`make routed`, doc/logic.md), against the specification's 120 uW; that
figure is on the pending list.

## 10. Area and layout

| block | area | source |
|---|---|---|
| comparator core, drawn | @AREA@ um^2 (24.5 x 87.8 um) | signoff/comparator_core.toml (DRC clean, LVS match) |
| control sar_ctrl, routed | 74.9 x 74.9 um | flow (doc/logic.md) |

The array and the DAC are not drawn yet.

![Comparator core](comparator_core_layout.png)

## 11. Model

model/column_analog.sv holds the column's analog part as its charge equations
(doc/model.md); model/column_model.sv puts rtl/sar_ctrl.sv around it with the
column's pins. Its parameters come from short block simulations at each corner
(bench model):

@MODEL@

## 12. Open items

Rows and parts not met are listed with their best figures in signoff/pending:
offset_sigma, dh_step, eq_residual, eq_release, routed_power, gate_step and
line_coupling.
