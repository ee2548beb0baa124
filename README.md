# Yarcol: charge-domain compute-in-memory column on SKY130

Yarcol is one compute-in-memory column for an image-sensor chip that runs binary
feature filters beside the pixel array. Sixteen stored weights multiply sixteen
binary activations in the charge domain, and a 5-bit successive-approximation
converter turns the count of products that are 1 (0 to 16) into its exact code at
5 MS/s. It is built on sky130A at 1.8 V (1.71 to 1.89 V, -20 to 85 C).

The comparator's latch is equalized to its own metastable point before each
decision, and the preamplifier then drives it apart. A rail-precharged latch has
an offset that follows the imbalance of its output loads; the equalized latch
starts every decision on its metastable line, so unequal latch loads add no
offset ("Precise Final State Determination of Mismatched CMOS Latches", Van
Noije, Liu and Navarro, IEEE JSSC 1995, Sections II and III).
`make metastable` shows it on the schematic at tt (doc/metastable.md,
2026-12-26): at 10/20 fF latch loads the equalized start lies within 0.2 mV of
the latch's separatrix and trips at 0.61 mV between the latch's injection
inputs, while the rail-precharged twin (cells/eq_latch_rail.sch) starts 42 mV
off it and trips at 196 mV, and beyond the bench's 200 mV at 3:1.

![metastable line](doc/metastable_lines.png)

## 1. Block diagram

```
 ACT[15:0] RUN WE WADDR[3:0] WDATA    CLK RST_N               IBIAS (2.5 uA sink)
      |                                 |                        |
 +----v---------------------------------v----+              +----v-----+
 | sar_ctrl  (SystemVerilog, sky130_fd_sc_hd) |              | bias     |
 +--+-------+--------+---------+-------+-----+              +----+-----+
    | RWL   | WWL    | RSTC    | DAC   | DH, EN                   | VBP
 +--v-------v--+     |     +---v-------v--+          +------------v----------------------+
 | cim_array   |     +---->| ref_dac      |          | comparator_core                   |
 | 16 cim_cell |           | 16 8 4 2 1 Cu|          | preamp -> preamp2 -> eq_latch     |
 | + CL reset  |           | + Cu/2, pads |          |   -> sr_stage; eq_pulse from EN   |
 |             |           |              |          | INP = CL   INN = RL   DOUT ------>+--> sar_ctrl
 +------+------+           +------+-------+          +-----------------------------------+
        | CL (40 mV a count)      | RL (40c - 20 mV), CL's twin wire    CODE[4:0] VALID WERR
```

Every weight cell drives the bottom plate of one MIM capacitor (Cu) whose top
plate is the column line CL; a cell whose weight and activation are both 1 lifts
its plate to VDD, so CL steps 40 mV a count. The reference DAC builds RL on an
equal line from binary MIM units and a half unit, so trial code c sits midway
between counts c-1 and c. Array drivers and DAC switch from the same supply, so
the codes are ratiometric.


The key parameters are given below (tt, from the benches named; the comparator
core drawn and extracted; doc/datasheet.md has the full set).

| parameter | value | source |
|---|---|---|
| resolution | 5 bits, counts 0 to 16 | |
| conversion rate | 5 MS/s, 8 cycles of a 40 MHz clock | |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C | |
| unit capacitor Cu | 9.245 fF (cap_mim_m3_1, 2 um square) | kit model |
| line capacitance | 40.5 Cu of MIM and 8 fF of wire on each line | cim_array, ref_dac |
| column step | 35.6 mV a count (common mode), 33.3 to 33.7 mV at the gates (tt) | thresholds |
| comparator stage currents | preamp 10 uA, preamp2 5 uA, from a 2.5 uA reference | bias_startup |
| EQ release after EN rises | 2.36 ns (1.92 to 3.23 ns over corners) | resolve |
| comparator core, drawn | 31.1 x 114.8 um, 3570 um^2 | signoff/comparator_core.toml |
| synthesised control | 140 cells, 41 flip-flops, 5 clock gates | make synth |
| routed control | 74.9 um square, 241 cells, sky130_fd_sc_hd | flow bench, doc/logic.md |

## 2. Results

The table gives each row of the specification with its latest figure on the
two-stage comparator, at all five corners. The figures are from `signoff sim
signoff/yarcol.toml` runs of the comparator's benches at every corner, of 40
offset samples and of the power bench (2026-12-26, at d427db4, whose circuit
and comparator benches are those of this commit), and the codes and model rows
from the whole run `signoff run signoff/yarcol.toml` in `.ci/run` on a clean
clone of 92574da. The column decks' step changed at 9ca603c (doc/convergence.md,
section 9); in the whole runs of 9ca603c and 533c67e the codes, codes_schematic
and model_codes rows held at all five corners and power read 122.364 uW, and
model_vcol passed its 5 mV there (its figure was not read off those runs). The comparator core is judged drawn and extracted with capacitance
(its layout key in `signoff/yarcol.toml`); every other cell is its xschem
schematic with junction areas and wire estimates; codes_schematic runs the
core's schematic twin, comparator_core_sch. The corners are tt (1.8 V, 27 C),
ss_cold (1.71 V, -20 C, passives high), ff_hot (1.89 V, 85 C, passives low),
sf_cold and fs_cold (1.71 V, -20 C).

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| codes_typ: wrong codes, counts 0..16 and read-back | 0 | 0 | tt | met |
| codes: the same, every corner, extracted core | 0 | 0 | all five | met |
| codes_schematic | 0 | 0 | all five | met |
| offset_2to1: systematic offset, latch loads 2:1 | 2 mV | 0.875 mV | ff_hot | met |
| offset_sigma: 40 samples | 5 mV | 3.85 mV (offset bench: inputs held through 1 kohm, a 100 mV decision before each trip search, latch loads 10/20 fF, mean of both previous decisions) | tt | met |
| noise: stages over the decision window, equalizer and latch sampled at release | 0.6 mV rms | 0.287 mV rms | ff_hot | met |
| resolve: 1 mV to full level from EQ release | 4 ns | 3.38 ns | ss_cold, -20 C | met |
| power at 5 MS/s, count 15 and count 16 | 120 uW | 122.4 uW with the synthesised control as plain kit netlists, no cell wiring or routing (whole run); 139.5 uW with the routed control on the single-stage comparator (`make routed`) | tt, count 15 | unmet, pending |
| model_codes: model against transistors, counts 0..16 | 0 | 0 | all five | met |
| model_vcol: column voltage, model against transistors | 5 mV | 2.39 mV | fs_cold | met |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | as before | as in doc/logic.md | | met |
| noise stretch | 0.3 mV rms | 0.287 mV rms | ff_hot | met (stretch) |
| resolve stretch | 2 ns | 3.38 ns | ss_cold, -20 C | unmet (stretch) |

The second gain stage costs about 10 uW, which the control's power levers are
to pay (doc/attempts/power.md).

The drawn comparator core (`layout/comparator_core.tcl`) is DRC and LVS clean
in its own configuration, `signoff/comparator_core.toml`, where the extracted
core alone decides alternating 2 mV inputs with no error at tt, ss_cold and
ff_hot (SIGNOFF PASS in the whole run above). The model (`model/`,
doc/model.md) takes its parameters from block runs at each corner; the
control's bench, reset test and flow are in doc/logic.md. The planted faults
are eq_off (eq_residual, on the short eq_latch bench), dac_msb_unit
(model_own), msb_early (logic_bench) and, in the core's
configuration, latch_gate_net (LVS).

The block rows of the project's own review (`doc/design_review.rst`) are
judged at every corner, the _hot rows at fs and sf, 85 C, 1.71 and 1.89 V:

| row | limit | figure | status |
|---|---|---|---|
| thresholds: trial level against the count midpoint | 1 mV | 0.089 mV (ff_hot) | met |
| dh_step: half-unit step against -20 mV x VDD/1.8 | 0.2 mV | 3.33 mV (ff_hot) | unmet, pending |
| eq_residual, eq_residual_hot: LP - LN just before EQ falls | 0.1 mV | 0.055 mV (fs_cold), 0.089 mV (fs, 85 C, 1.71 V) | met |
| eq_repeats, eq_repeats_hot: alternating +-2 mV decisions | 0 | 0 | met |
| eq_release, eq_release_hot: zero-input release residue at the input | 0.5 mV | 1.51 mV (fs_cold), 1.44 mV (fs, 85 C) | unmet, pending |
| offset_2to1_hot | 2 mV | 0.625 mV (sf, 85 C, 1.89 V) | met |
| cm_step: latch common-mode step over the differential step | 0.1 | 2.36 (fs_cold) | unmet, pending |
| resolve_frame: EN rising to DOUT at full level | 10 ns | 6.44 ns (ss_cold, -20 C) | met |
| preamp_tail, preamp_pair, preamp2_tail, preamp2_pair and their _hot rows | 0.15 V, 0.1 V | 0.223 V (sf_cold), 0.185 V (fs, 85 C, 1.71 V) at worst | met |
| bias_startup: RUN to tail current within 1 % | 200 ns | 69 ns (ff_hot) | met |
| rl_settle, cl_settle: lines after the MSB edge, EN held low | 0.2 mV | 0.125 mV (ff_hot), 0.054 mV (sf_cold) | met |
| split_settle: CL - RL at each decision, EN pulsing | 0.2 mV | 0.070 mV (ff_hot) | met |
| rl_settle_pulsed, cl_settle_pulsed: each line, EN pulsing | 0.2 mV | 0.378 mV (ss_cold), 0.127 mV (sf_cold) | rl unmet, pending |
| cell_write: failed writes | 0 | 0 | met |
| model_own: the model's own codes against counts 0..16 | 0 | 0 | met |

Outside CI, the routed control with its clock tree (`make routed`,
doc/logic.md) writes and reads back consecutive rows at ff_hot and ss_cold
without a failure, but raises the column's power to 139.5 uW at tt against the
120 uW limit (routed_power, pending).

Every unmet row and every part not built yet is listed, with its best figure
and reason, in `signoff/pending`; attempts on unmet rows are recorded in
`doc/attempts/`, design failures in `doc/failures.md`, the comparator's
offset and noise budgets in `doc/comparator.md`, and the datasheet is
`doc/datasheet.md`.

Runs outside CI, each recorded in doc/ with its date and command:

| target | what it runs | record |
|---|---|---|
| `make mismatch-shares` | each device group's share of the offset sigma (1 mV gate sources) | doc/comparator.md |
| `make crossings` | each block's short benches at the corner crossings | doc/crossings.md |
| `make column-mismatch` | the whole column over 40 mismatch samples at 1.71 V | doc/column_mismatch.md |
| `make layout-png` | the picture of the drawn core | doc/comparator_core_layout.png |
| `make metastable` | the metastable line of eq_latch and of its rail-precharged twin, and both latches' offset against the load ratio | doc/metastable.md, doc/metastable_lines.png, doc/metastable_offset.png |
| `make routed` | the routed logic in the power and write benches, and its word-line order | doc/logic.md |

## 3. Set-up and test

The project needs the chip machine's tools on the PATH: ngspice 45 (with its
d_cosim code model and Icarus's ivlng), xschem, Icarus Verilog, Yosys, Python 3
with pytest and NumPy, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts
(FLOW_HOME, for the control's flow bench), the sky130A kit under PDK_ROOT, and
`signoff`, the sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

    python3 -m pip install pytest numpy
    make

The test command, which CI runs after building everything from source:

    make test

It runs the unit tests of the project's own measurements, then `signoff run` on
each configuration in `signoff/`, then prints `signoff/pending`.

The column's real-number model (`model/`, doc/model.md) runs in Icarus
Verilog 13: the model bench compiles it with `rtl/sar_ctrl.sv`, the kit's
functional cell models and `benches/model_tb.sv` (`iverilog -g2012
-DFUNCTIONAL -DUNIT_DELAY=`). Verilator 5.046 takes it as well:
- `verilator --lint-only -Wall model/column_analog.sv` is clean;
- `model/column_model.sv` with sar_ctrl and the kit's two Verilog files lints
  clean at the default warnings;
- `verilator --binary --timing` (with -Wno-lint -Wno-style, parameters as
  -G) builds and runs the test bench, and prints the same codes and V_CL as
  Icarus (fs_cold).

The bench itself uses Icarus.

The table below is from the whole run of `.ci/run` on a clean clone of commit
9ca603c (2026-12-27) on the 8-core machine: 62.8 minutes of wall time and 383
CPU-minutes (user and system) in all, against the 160 CPU-minutes that a 2-core
CI machine allows (signoff/pending, cpu_budget). Each bench's runs are timed
from their run folders: one thread a run, eight runs at once, wall minutes of
each run. Run two at a time on two cores, the column and column_schematic runs
at tt passed 10.7 minutes of CPU time each unfinished, against 16.8 and 11.4
minutes of wall time in this run.

| bench | runs | longest run, min | all runs, min |
|---|---|---|---|
| column (comparator core extracted) | 5 | 17.9 | 81.5 |
| column_schematic | 5 | 13.4 | 60.6 |
| model (block runs, Icarus, transistor column for counts 0..16) | 5 | 12.0 | 55.1 |
| offset (2:1 at 5 corners and 4 hot crossings, 40 mismatch samples of the signed case) | 49 | 3.4 | 50.2 |
| power (tt, logic as 140 kit cells) | 1 | 29.9 | 29.9 |
| eq_latch (5 corners and 4 hot crossings) | 9 | 3.0 | 26.0 |
| settle | 5 | 5.2 | 24.4 |
| noise | 5 | 2.4 | 10.7 |
| thresholds | 5 | 2.2 | 9.1 |
| model_own | 5 | 1.2 | 5.5 |
| cm_step, cell_write, resolve, bias_startup, preamp_op | 31 | 0.6 | 7.5 |
| flow (stock OpenROAD flow, one core) | 1 | 2.9 | 2.9 |
| logic_bench, logic_reset (Icarus) | 2 | under 0.1 | under 0.1 |
| faults: eq_off (eq_latch), dac_msb_unit (model_own), msb_early (logic_bench), on patched copies | 11 | 2.7 | 18.3 |

## 4. Layout of the sources

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (.sch, .sym), one block a file |
| column/ | hand-written SPICE above the cells: cim_array, column |
| rtl/ | sar_ctrl.sv, the conversion control and write path |
| model/ | the real-number SystemVerilog model of the column: column_analog.sv (equations), column_model.sv (sar_ctrl around it) |
| flow/ | the stock OpenROAD flow's configuration, constraints and figure scripts for sar_ctrl |
| benches/ | ngspice decks, one a bench, their post scripts, the noise and model command benches with their decks, and the model's Icarus test bench; logic/ holds the Icarus benches of sar_ctrl |
| layout/ | Magic Tcl script that draws the comparator core, its own bench and picture script |
| sweeps/ | configurations of the runs outside CI (crossings, column mismatch, metastable lines, routed logic) |
| tools/ | scripts that type out regular schematics and the gate netlist, and the record writers |
| signoff/ | configuration, locked limits, parts, pending list |
| tests/ | unit tests; cases/ holds their inputs, faults/ the planted bugs |
| doc/ | design review, failure notes, attempts, comparator budgets, convergence check, records of the runs outside CI |

The one generated schematic, `cells/ref_dac.sch` (the DAC's regular units),
says so in its banner and names its generator, `tools/array_cells.py`; edit the
generator and run it from the project root.
