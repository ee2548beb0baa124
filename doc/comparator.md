# Comparator: budgets and drawn core

## 1. Circuit

The comparator is a PMOS-input preamp (input pair 96/0.18 in 16 fingers, 10 uA
tail), diode loads 7.5/1 with cross-coupled loads 5.2/1 (0.7 of the diode, a
differential gain of about 4), an injection pair 18/0.25 that steers the preamp's
output current into the latch while EN is high, the equalized latch (NMOS 4/0.3,
PMOS 8/0.3, tail 0.75/0.3) and the SR stage. Each decision starts with EQ
shorting LP to LN for 1.3 to 2.0 ns after EN rises (schematic; the delay chain is
sized for the drawn row's load), so that the latch sits on its
own metastable point, and after each decision an NMOS (1/0.15) shorts OP to ON
from EN falling until the delayed EN falls, so that the latch's kick leaves no
memory in the preamp. Sizes and their reasons are written beside the devices in
cells/preamp.sch and cells/eq_latch.sch.

## 2. Offset budget

The table below gives each device group's share of the offset sigma at tt. A
1 mV source was put in series with the gate of the group's INP-side device in a
copy of the offset deck's signed case, without mismatch, and the trip shift was
multiplied by the device's threshold sigma (the continuous models' coefficient
over the square root of its area) and by the square root of 2 for the pair.
Made by `make mismatch-shares` on 2026-12-25, schematic core.

| group | device | W/L (um) | sigma of one device (mV) | trip shift per mV | share at the input (mV) |
|---|---|---|---|---|---|
| input pair | preamp.MINP | 96/0.18 | 1.409 | -1.000 | 1.99 |
| diode loads | preamp.MLOADP | 7.5/1 | 1.225 | +0.676 | 1.17 |
| cross-coupled loads | preamp.MFBP | 5.2/1 | 1.472 | +0.438 | 0.91 |
| injection pair | eq_latch.MINJP | 18/0.25 | 1.582 | +0.340 | 0.76 |
| latch NMOS | eq_latch.MXNP | 4/0.3 | 3.064 | +0.566 | 2.45 |
| latch PMOS | eq_latch.MXPP | 8/0.3 | 3.780 | +0.547 | 2.92 |
| steering switches | eq_latch.MSTP | 0.42/0.15 | 13.371 | -0.012 | 0.22 |
| equalizer | eq_latch.MEQN | 1.26/0.15 | 12.550 | +0.000 | 0.00 |
| root-sum-square | | | | | 4.62 |

The 40-sample run of the offset bench reads 5.65 mV at tt (schematic, 2026-12-25),
above the threshold-only sum, since the models also vary the current factor. The
specification's limit is 5 mV and the design goal 3 mV; the latch halves lead
because the gain ahead of the latch is only about 4 (doc/attempts/offset_sigma.md).

## 3. Noise

The noise bench is a .noise estimate at the equalize phase, across LP - LN,
integrated from 10 kHz to 250 MHz and referred to the input by the in-band gain.
It runs the schematic cells with the drawn core's wiring on OP, ON, LP and LN.
The table gives each group's share in mV rms at each corner (signoff sim of the
noise bench, 2026-12-25).

| corner | total | pair | loads | cross-coupled | injection | latch NMOS | latch PMOS | equalizer |
|---|---|---|---|---|---|---|---|---|
| tt | 0.382 | 0.083 | 0.146 | 0.116 | 0.096 | 0.163 | 0.099 | 0.242 |
| ss_cold | 0.315 | 0.072 | 0.127 | 0.099 | 0.087 | 0.039 | 0.060 | 0.235 |
| ff_hot | 0.472 | 0.098 | 0.168 | 0.135 | 0.107 | 0.264 | 0.135 | 0.259 |
| sf_cold | 0.366 | 0.074 | 0.128 | 0.101 | 0.088 | 0.044 | 0.060 | 0.297 |
| fs_cold | 0.340 | 0.074 | 0.128 | 0.099 | 0.095 | 0.090 | 0.080 | 0.246 |

The tail and the rest of the devices add under 0.02 mV rms.

## 4. Timing

The resolve bench gives, on the schematic core with its wire estimates (2 fF on
OP and ON, 1 fF on LP and LN), the time from EQ release to DOUT at full level for
a 1 mV input, and from EN rising to DOUT (signoff sim, 2026-12-25).

| corner | release to DOUT (ns) | EN to DOUT (ns) |
|---|---|---|
| tt | 1.35 to 1.45 | 2.91 to 3.01 |
| ss_cold, -20 C | 3.09 to 3.48 | 5.06 to 5.45 |
| ss_cold, 85 C | 1.60 to 1.64 | 3.81 to 3.85 |
| ff_hot | 0.89 to 0.98 | 2.18 to 2.28 |
| sf_cold | 2.79 to 3.35 | 4.62 to 5.17 |
| fs_cold | 2.23 to 2.55 | 3.83 to 4.16 |

## 5. Drawn core

The core is drawn by `layout/comparator_core.tcl` (Magic, the kit's devices) in
32.1 x 93.2 um (2992 um^2). Its own configuration, `signoff/comparator_core.toml`,
finds no DRC error, an LVS match of 74 devices and 11 ports, and no wrong
decision of the extracted core alone for alternating 2 mV inputs at tt, ss_cold
and ff_hot. The extraction puts 17 to 19 fF of wiring on LP and LN, 44 to 46 fF
on OP and ON, 12 fF on EQ and 21 fF on EQB, and 2.2 to 3.8 fF on each node of
the EQ delay chain (from the extraction of the same script with the cross-coupled
loads at 6/1, before they went to 5.2/1).

The table below gives the column's rows of the comparator and the lines with the
drawn core, extracted with capacitance, in place of its schematic, from `make
extracted` on 2026-12-25 (sweeps/extracted.toml; signoff sim labels these runs
"on the schematic", but the cell list that it prints leaves the core out, which
the layout key replaces). These are the figures that keep the layout on the
pending list: the rows of `signoff/yarcol.toml` judge the schematic core.

| row | limit | extracted core | schematic core |
|---|---|---|---|
| offset_2to1 | 2 mV | 3.69 (tt), 4.69 (ff_hot), 3.56 (fs_cold); no clean decision at ss_cold and sf_cold | 1.44 (fs_cold) |
| offset_sigma (40 samples, tt) | 5 mV | 5.24 | 5.65 |
| resolve (ss_cold, -20 C) | 4 ns | 4.87 | 3.48 |
| resolve_frame (EN to DOUT) | 10 ns | 8.30 | 5.45 |
| thresholds | 1 mV | 1.57 (ff_hot) | 0.69 (ff_hot) |
| rl_settle | 0.2 mV | 0.42 to 0.89 | 0.06 to 0.10 |
| cl_settle | 0.2 mV | 0.06 to 0.10 | 0.01 to 0.03 |
| eq_release | 0.5 mV | 2.0 to 11.7 | 0.01 to 0.95 |
| eq_repeats | 0 | 0 | 0 |

The systematic offset of the drawn core (3.6 to 4.7 mV with 10/20 fF loads) comes
from its unequal twins (LN carries about 2 fF more than LP) and the equalizer's
release on those unequal nodes; the slow decisions at the cold corners and the
resolve time come from the latch nodes' load.
