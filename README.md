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
the latch's separatrix and trips at 1.10 mV between the latch's injection
inputs OP and ON, while the rail-precharged twin (cells/eq_latch_rail.sch)
starts 41 mV off it and trips at 169 mV, and beyond the bench's 200 mV at 3:1.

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
 | 16 cim_cell |           | 16 8 4 2 1 Cu|          | preamp -> eq_latch -> sr_stage    |
 | + CL reset  |           | + Cu/2, pads |          | INP = CL   INN = RL   DOUT ------>+--> sar_ctrl
 +------+------+           +------+-------+          +-----------------------------------+
        | CL (40 mV a count)      | RL (40c - 20 mV), CL's twin wire    CODE[4:0] VALID WERR
```

Every weight cell drives the bottom plate of one MIM capacitor (Cu) whose top
plate is the column line CL; a cell whose weight and activation are both 1 lifts
its plate to VDD, so CL steps 40 mV a count. The reference DAC builds RL on an
equal line from binary MIM units and a half unit, so trial code c sits midway
between counts c-1 and c. Array drivers and DAC switch from the same supply, so
the codes are ratiometric.


The key parameters are given below (schematic, tt, from the benches named).

| parameter | value | source |
|---|---|---|
| resolution | 5 bits, counts 0 to 16 | |
| conversion rate | 5 MS/s, 8 cycles of a 40 MHz clock | |
| supply, temperature | 1.71 to 1.89 V, -20 to 85 C | |
| unit capacitor Cu | 9.245 fF (cap_mim_m3_1, 2 um square) | kit model |
| line capacitance | 40.5 Cu of MIM and 8 fF of wire on each line | cim_array, ref_dac |
| column step | 38.8 mV a count (common mode), 34.7 mV at the gates | thresholds |
| preamp tail | 10.1 uA from a 2.5 uA reference | bias_startup |
| EQ release after EN rises | 2.0 ns (1.65 to 2.8 ns over corners) | resolve |
| comparator core, drawn | 24.5 x 85.7 um, 2105 um^2 | signoff/comparator_core.toml |
| synthesised control | 140 cells, 41 flip-flops, 5 clock gates | make synth |
| routed control | 74.9 um square, 241 cells, sky130_fd_sc_hd | flow bench, doc/logic.md |

## 2. Results

The table gives each row of the specification with its latest figure. Every
figure is from the schematic netlists (xschem cells with junction areas and the
drawn core's extracted wiring as wire estimates; the comparator core as
schematic), made by `signoff run signoff/yarcol.toml` at all five corners in the
whole CI run of commit c0a8e8a (2026-12-25); a figure in brackets is the drawn
core's, extracted with capacitance, from `make extracted` on the same day.
The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, passives high),
ff_hot (1.89 V, 85 C, passives low), sf_cold and fs_cold (1.71 V, -20 C).

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| codes_typ: wrong codes, counts 0..16 and read-back | 0 | 0 | tt | met |
| codes: the same, every corner | 0 | 0 | all five | met |
| codes_schematic | 0 | 0 | all five | met |
| offset_2to1: systematic offset, latch loads 2:1 | 2 mV | 1.63 mV (1.88 extracted, ff_hot) | fs_cold | met |
| offset_sigma: 40 samples | 5 mV | 5.61 mV (5.85 extracted) | tt | unmet |
| noise: .noise estimate over the decision window | 0.6 mV rms | 0.475 mV rms | ff_hot | met |
| resolve: 1 mV to full level from EQ release | 4 ns | 3.67 ns (3.85 extracted) | ss_cold, -20 C | met |
| power at 5 MS/s, count 15 and count 16 | 120 uW | 109.1 uW | tt, count 15 | met |
| model_codes, model_vcol: model against transistors, counts 0..16 (doc/model.md) | 0, 5 mV | 0, 4.11 mV | fs_cold | met |
| noise stretch | 0.3 mV rms | 0.475 mV rms | ff_hot | unmet (stretch) |
| resolve stretch | 2 ns | 3.67 ns | ss_cold, -20 C | unmet (stretch) |

The drawn comparator core (`layout/comparator_core.tcl`) is DRC and LVS clean
and signed off in its own configuration, `signoff/comparator_core.toml`, where
the extracted core alone decides alternating 2 mV inputs with no error at tt,
ss_cold and ff_hot. Run in the column's comparator and line benches by `make
extracted`, it meets every row that the schematic core meets except rl_settle
(0.34 mV at ff_hot against 0.2; doc/attempts/rl_settle.md), so the column's rows
judge the schematic core, which carries the drawn core's extracted wiring as wire
estimates, and the layout stays on the pending list (doc/comparator.md). The
figures in brackets above are the extracted core's.

The model rows (model_codes, model_vcol and the own row model_own) are from
`signoff sim signoff/yarcol.toml model model_own -j 2` at all five corners on
2026-12-26, comparator core drawn and extracted; doc/model.md gives the
parameters at each corner and the figures count by count.

The block rows of the project's own review (section 2 of `doc/design_review.rst`)
are judged by the same runs at every corner:

| row | limit | figure | status |
|---|---|---|---|
| thresholds: trial level against the count midpoint | 1 mV | 0.049 mV (tt; 0.13 extracted) | met |
| dh_step: half-unit step against -20 mV x VDD/1.8 | 0.2 mV | 2.17 mV (ff_hot) | unmet |
| eq_residual: LP - LN just before EQ falls | 0.1 mV | 0.23 mV (fs_cold; 0.18 extracted) | unmet |
| eq_repeats: alternating +-2 mV decisions | 0 | 0 | met |
| eq_release: zero-input release residue at the input | 0.5 mV | 2.49 mV (sf_cold; 3.35 extracted) | unmet |
| resolve_frame: EN rising to DOUT at full level | 10 ns | 6.29 ns (ss_cold, -20 C; 6.82 extracted) | met |
| preamp_tail, preamp_pair: V_SD in the headroom window | 0.15 V, 0.1 V | 0.215 V (sf_cold), 0.172 V (ff_hot) | met |
| bias_startup: RUN to tail current within 1 % | 200 ns | 97.6 ns (ff_hot) | met |
| rl_settle, cl_settle | 0.2 mV | 0.135 mV (ff_hot), 0.044 mV (tt) (0.34 and 0.07 extracted) | met (rl_settle unmet extracted) |
| cell_write: failed writes at fs_cold and every corner | 0 | 0 | met |
| model_own: the model's own codes against counts 0..16 | 0 | 0 | met |

The conversion control's rows are judged on the RTL and on the block as
routed by the stock OpenROAD flow, from the runs named in `doc/logic.md`:

| row | limit | figure | status |
|---|---|---|---|
| logic_reset: unknown outputs after reset, DOUT unknown until the first decision | 0 | 0 | met |
| logic_bench: failures of the bench around the model | 0 | bench built, model not in this tree | pending |
| flow_route: routing violations | 0 | 0 | met |
| flow_setup, flow_hold: worst slack, slow and fast libraries, 5 % derate | 0 ns | 1.569 ns (slow), 0.197 ns (fast) | met |
| power with the routed logic and its clock tree (`make routed`, outside CI) | 120 uW | 139.5 uW (tt, count 15; 111.7 with the synthesised logic in the same run) | unmet, pending |

Every unmet row and every part not built yet is listed, with its best figure
and reason, in `signoff/pending`; attempts on unmet rows are recorded in
`doc/attempts/`, design failures in `doc/failures.md`, and the comparator's
offset and noise budgets in `doc/comparator.md`.

Runs outside CI, each recorded in doc/ with its date and command:

| target | what it runs | record |
|---|---|---|
| `make mismatch-shares` | each device group's share of the offset sigma (1 mV gate sources) | doc/comparator.md |
| `make extracted` | the comparator and line benches on the drawn core, extracted | doc/comparator.md |
| `make crossings` | each block's short benches at the corner crossings | doc/crossings.md |
| `make column-mismatch` | the whole column over 40 mismatch samples at 1.71 V | doc/column_mismatch.md |
| `make layout-png` | the picture of the drawn core | doc/comparator_core_layout.png |
| `make metastable` | the metastable line of eq_latch and of its rail-precharged twin, and both latches' offset against the load ratio | doc/metastable.md, doc/metastable_lines.png, doc/metastable_offset.png |
| `make routed` | the routed logic in the power and write benches, and its word-line order | doc/logic.md |

## 3. Set-up and test

The project needs the chip machine's tools on the PATH: ngspice 45 (with its
d_cosim code model and Icarus's ivlng), xschem, Icarus Verilog, Yosys, Python 3
with pytest and NumPy, Magic, Netgen and KLayout, the sky130A kit under PDK_ROOT, and `signoff`, the
sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off;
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

One whole CI run on a clean clone beside the project's shared folder (`.ci/run`
with an empty HOME, 2026-12-25, commit bff5c4b) took 21.5 minutes of wall time
on the chip machine's eight cores and 87.8 CPU-minutes (86.2 user, 1.6 system)
over all its processes, against the 160 CPU-minutes that a 2-core CI machine
allows. The drawn core's own configuration took about a minute. Each bench's
runs in that run, timed from its run folders (one thread a run):

| bench | runs | longest run, min | all runs, min |
|---|---|---|---|
| column (comparator core as configured) | 5 | 6.0 | 27.5 |
| column_schematic | 5 | 5.7 | 27.4 |
| power (tt, logic as 140 kit cells) | 1 | 13.1 | 13.1 |
| offset (2:1 at 5 corners, 40 mismatch samples of the signed case) | 45 | 1.1 | 7.6 |
| eq_latch | 5 | 0.8 | 3.8 |
| thresholds | 5 | 0.5 | 2.2 |
| settle, cell_write | 10 | 0.1 | 1.2 |
| resolve, bias_startup, noise, preamp_op | 22 | under 0.1 | 0.5 |
| comparator_core: decision (extracted, 3 corners, with its fault run) | 6 | 0.2 | 1.2 |
| faults: eq_off (offset_2to1 at 5 corners, side by side) | 5 | 0.6 | 3.1 |
| faults: latch_gate_net (LVS of the drawn core) | 1 | | under 0.1 |

The model benches came after that run. Their runs at all five corners with
`-j 2` (2026-12-26) took 12.0 minutes of wall time and 22.0 CPU-minutes.
The minutes below are ngspice's, from each run's own count:

| bench | runs | longest run, min | all runs, min |
|---|---|---|---|
| model (block runs, Icarus, transistor column for counts 0..16) | 5 | 4.5 | 20.3 |
| model_own (block runs and Icarus only) | 5 | 0.33 | 1.6 |
| faults: dac_msb_unit (model_own at 5 corners, on the patched tree) | 5 | 0.4 | 1.9 |

They add about 24 CPU-minutes to the 87.8 above, about 112 of the 160.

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
| sweeps/ | configurations of the runs outside CI (crossings, column mismatch, extracted core) |
| tools/ | scripts that type out regular schematics and the gate netlist, and the record writers |
| signoff/ | configuration, locked limits, parts, pending list |
| tests/ | unit tests; cases/ holds their inputs, faults/ the planted bugs |
| doc/ | design review, failure notes, attempts, comparator budgets, convergence check, records of the runs outside CI |

The one generated schematic, `cells/ref_dac.sch` (the DAC's regular units),
says so in its banner and names its generator, `tools/array_cells.py`; edit the
generator and run it from the project root.
