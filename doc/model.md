# Real-number model of the column

## 1. Interface

The model and the logic's own benches are built against this interface.

`model/column_analog.sv` holds the analog part of the column (weight array,
reference DAC, comparator) as the charge equations of section 2:

    module column_analog #(parameter real VDD = 1.8, CU = 9.245, C_CL = 416.0,
        C_RL = 416.0, E_CL = 0.0, E_RL = 0.0, V_OS = 0.0, T_DECIDE = 5.0)
      (input wire RSTC, input wire [15:0] RWL, input wire [4:0] DAC, input wire DH,
       input wire EN, input wire [15:0] WWL, input wire WBL, input wire WBLB,
       output reg DOUT);

- VDD, E_CL, E_RL and V_OS are in volts, CU, C_CL and C_RL in fF, and
  T_DECIDE in ns.
- The sixteen weights are `logic [15:0] w`. A WWL pulse with WBL != WBLB
  writes WBL into w[i], and w is X until written.
- The lines are `real v_cl, v_rl`, in volts.

`model/column_model.sv` has the column's pins and the same parameters:

    module column_model #(same parameters)
      (input wire CLK, RST_N, RUN, input wire [15:0] ACT, input wire WE,
       input wire [3:0] WADDR, input wire WDATA, output wire [4:0] CODE,
       output wire VALID, output wire WERR);

It is `rtl/sar_ctrl.sv` (instance u_ctrl) around column_analog (instance
u_analog). A bench reads the weights as dut.u_analog.w and the lines as
dut.u_analog.v_cl and dut.u_analog.v_rl. `benches/model_tb.sv` converts counts
0 to 16 with it.

## 2. Equations

With n the number of rows i with w[i] & RWL[i], and c the DAC code:

    V_CL    = VDD * Cu * n / C_CL           + e_CL
    V_RL(c) = VDD * Cu * (c - 1/2) / C_RL   + e_RL        (DH low)
    DOUT    = V_CL - V_RL(c) > V_os                        at each rising EN

- Both lines are 0 V while RSTC is high. While DH is high the half unit adds
  VDD * Cu / C_RL / 2, so V_RL(c) carries the -1/2 once DH falls.
- Every level is a fraction of VDD (ratiometric) plus the line's error, e_CL or
  e_RL, in volts.
- The line capacitances are effective ones, with the input pair's coupling
  counted, and only Cu/C_CL and Cu/C_RL enter. The bench sets CU to the kit's
  nominal 9.245 fF and each line's capacitance to CU over its fitted ratio.
- DOUT is decided at EN's rising edge and given T_DECIDE = 5 ns later (the
  transistor core's EN to DOUT is 3 to 6.3 ns). It holds until the next
  decision, as the SR stage does.
- DOUT is X until the first decision. A decision on an unknown count or code,
  or while RSTC is high, gives X.
- IBIAS is not modelled.

## 3. Parameters from block runs

The bench `model` (and `model_own`, section 5) is one command bench,
`benches/model.py`, listed in `signoff/parts/model.toml` with `cell = [cim_cell,
ref_dac, bias, comparator_core]`. For such a bench, `$SIGNOFF_NETLIST` holds
those four cells only: the comparator core drawn and extracted (the
configuration's layout key), the others as schematics. The kit's logic cells
that the decks name (buf_1, buf_2, buf_4, clkbuf_4) are not in it, so
model.py copies their subcircuits from the kit's SPICE into
`kit_cells.spice`. `$SIGNOFF_HEADER` holds the corner's models, temperature
and `vdd`. At each corner, model.py runs the following.

**Lines (benches/model_lines.sp, filled into lines.sp).** The array
(`column/cim_array.sp`, weights set to 1 by .ic) and the DAC are on their lines,
and each line is on its input of the comparator core, with the bias cell. The
input pair couples each line into the other (the step at the gates is 34.7 mV
a count against 38.8 mV common mode; `signoff/pending`, gate_step). So each line
is read with the other one in place, as `benches/thresholds.sp` does. Each
75 ns frame runs as follows:

- the reset as in phi0 (RSTC high for 25 ns, DH high);
- 12.5 ns later, the rows of count n rise and the DAC takes code c with DH
  low, as at phi1's falling edge;
- both lines are read 25 ns later, where the column's first EN rises (the MSB
  decision);
- an EN pulse follows the read.

The frames, as (count, code):

- V_CL at the MSB trial: (0, 16), (4, 16), (8, 16), (11, 16), (13, 16),
  (15, 16), (16, 16);
- V_RL at the one-bit codes, with the count at the code (CL half a count above
  RL, as near a decision): (1, 1), (2, 2), (4, 4), (8, 8) and (16, 16).

Each line gets a straight line fitted for its least worst residual (minimax,
because the row judges the worst error):

- V_CL against n gives VDD * Cu/C_CL and e_CL;
- V_RL against c - 1/2 gives VDD * Cu/C_RL and e_RL.

Why the EN pulse: in the column, each MSB decision comes 87.5 ns after the EN
pulse of the previous conversion's last decision. A core that has not had EN
since its operating point gives CL about 2 mV above the column's, at counts 4
to 12 (tt). An EN pulse during the frame's reset (46 ns before the read) leaves
0.6 mV, and one just after the read (64 ns before the next read) leaves 0.1 to
0.4 mV. Its decision is not read, because the deck's 0.5 ns step does not
integrate a latch decision: an attempt to set the latch's last state with a
chosen code gave inverted decisions at that step. The column bench steps at
0.1 ns with gear for that reason.

Why those counts: V_CL is not straight at the MSB trial. In the transistor
column at tt, the step is 36.8 to 37.0 mV a count up to count 11. It is 37.8,
40.0, 40.4, 38.6 and 35.8 mV from there to count 16, as CL comes up to
RL(16) = 573 mV and the input pair shares its tail between the two lines. The
column's V_CL therefore bends by +-3.3 mV around its best straight line: above
it at count 0, below at count 11, above at count 15. Counts 0, 11 and 15 are
where a minimax line through all 17 counts turns. The seven counts above give
the same line as all 17 do (at tt, on the column run's V_CL), with 7 frames in
place of 17.

**Comparator (benches/model_offset.sp, filled into offset.sp).** The core alone
runs with the bias cell and the column's loads: EN from a kit buf_2, DOUT and
DOUTB on kit buf_1 cells, each input on 414 fF through 1 kohm, at common mode
0.32 V. A first EN pulse decides a +-100 mV kick. The second pulse, 25 ns
later as in the column, decides the searched difference. Four bisection steps
over +-6 mV (a bracket of 0.75 mV) are run after each previous decision, and
V_os is the mean of the two trip points.

The core has hysteresis: after a 1 the trip is near -0.9 mV, after a 0 near
+0.75 mV (tt). The model keeps one V_os, because its decisions have margins of
about half a count, 18 mV. The search fails the run if a decision is not at a
rail or the trip sits at the window's edge.

Both decks run with KLU, which gives the same figures to the printed digit in
15 to 17 % less time.

## 4. The model against the transistors (bench `model`)

**Model.** model.py compiles `benches/model_tb.sv`, `model/*.sv`,
`rtl/sar_ctrl.sv` and the kit's functional cell models with Icarus
(`iverilog -g2012 -DFUNCTIONAL`, the corner's parameters as `-P
model_tb.NAME=value`) in the run's folder, and runs it. The test bench does the following, on the column
benches' clock and input timing:

- writes 1 into every cell through sar_ctrl's write path;
- converts counts 0 to 16 in that order, with the rows of
  `benches/column_sequence.py` (spread);
- prints each code and V_CL at the first EN rise of its frame.

**Transistors.** The shortest run that converts counts 0 to 16 once is the
column with the synthesised logic through d_cosim, as `benches/column.sp`:

- model.py reads `benches/column.sp` (its column_comparator, the core as
  configured) and `benches/column_body.sp` (supplies, clock, bridges, control,
  the column, its .tran and table), and resolves their includes;
- it replaces the column bench's stimulus with one typed by
  `benches/column_sequence.py` for counts 0 to 16 once;
- it sets the 16 weights to 1 by .ic instead of writing them: the write path
  is judged by the column bench and cell_write, and writing them would take
  another 800 ns of the run's 3.66 us.

`benches/codes.py` reads the table (each code, and V_CL at the first EN rise
of each frame).

**Figures.**

- code_mismatches: conversions whose codes differ between the model and the
  transistors.
- vcol_err_mv: the worst |V_CL model - V_CL transistors| at the MSB decision
  over counts 0 to 16.

A conversion missing on either side fails the run.

## 5. Own row and fault (bench `model_own`)

`model.py --own` runs the same block runs and the model, without the
transistor column, and prints model_wrong_codes: the model's codes that
differ from their counts. The row model_own (max 0) is in
`signoff/parts/model.toml`, so a circuit fault that moves the model's
parameters fails at every corner in a short bench.

Its fault is `tests/faults/dac_msb_unit.patch`. The last of the sixteen MSB
units of `cells/ref_dac.sch` has its bottom plate labelled VSS, like the
padding beside it. The line keeps its capacitance, but bit 4 switches 15 units.
The one-bit-code fit then gives Cu/C_RL about 7 % low and e_RL about 10 mV
high. The model converts counts 13 to 15 one code high (12 to 15 at ff_hot), and
at the three cold corners count 1 one code low.

This was checked in a scratch copy of the tree (the project's files with this
work, the patch applied, then `make netlists layout`):

    signoff sim signoff/yarcol.toml model_own -j 2

Result (2026-12-26, final sources): the row missed at every corner, with 3
wrong codes at tt and 4 at ss_cold, ff_hot, sf_cold and fs_cold. The five
runs took 111 CPU-seconds and 66 s of wall time. The fault entry in
`signoff/parts/model.toml` has CI repeat this on a patched copy.

## 6. Results

The run was:

    signoff sim signoff/yarcol.toml model model_own -j 2

It was made on 2026-12-26 from the working tree of commit 511031f (its sources
as committed, this record added after), with the comparator core drawn and extracted
and the other cells as schematics, at all five corners. It took 12.0 minutes
of wall time and 22.0 CPU-minutes (1301 s user, 18 s system), model and
model_own together. An earlier run of the same benches, before the model took
its parameters as Verilog parameters, gave the same figures to the last
printed digit.

**Parameters and figures.** Cu/C_CL and Cu/C_RL are without unit; the rest is
in mV. The fit columns give the largest residual of each line's minimax fit
in the block run. vcol_err is from the bench `model`, and model_own was 0 at
every corner.

| corner | Cu/C_CL | e_CL | Cu/C_RL | e_RL | V_os | fit CL | fit RL | code_mismatches | vcol_err_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.02085 | -11.65 | 0.02062 | -2.04 | -0.375 | 3.29 | 0.28 | 0 | 3.52 (count 11) |
| ss_cold | 0.02147 | -14.43 | 0.02113 | -1.57 | 0.000 | 3.83 | 0.27 | 0 | 4.05 (count 11) |
| ff_hot | 0.02007 | -8.17 | 0.01998 | -2.65 | -0.375 | 2.66 | 0.25 | 0 | 3.00 (count 11) |
| sf_cold | 0.02080 | -12.24 | 0.02054 | -1.91 | 0.000 | 3.39 | 0.32 | 0 | 3.72 (count 12) |
| fs_cold | 0.02090 | -13.68 | 0.02059 | -1.70 | 0.000 | 3.82 | 0.26 | 0 | 4.11 (count 11) |

Rows model_codes (max 0) and model_vcol (max 5 mV) are met at every corner,
with 0.9 mV to spare at fs_cold. 1/(Cu/C_CL) is 47 to 50 units of Cu on CL
(the line's MIM plus the input pair and wire, as the pending row dh_step says
of RL).

**Where the error comes from.** At each corner, the error is the straight
line of the equations against V_CL, which the input pair bends at the MSB
trial (section 3). The fit's own residual is 2.7 to 3.8 mV, and the block run
reads the transistor column's V_CL to within 0.1 to 0.4 mV. Counts 0 to 16 at
fs_cold, model against transistors:

| count | 0 | 2 | 4 | 6 | 8 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| model (mV) | -13.7 | 57.8 | 129.3 | 200.8 | 272.2 | 343.7 | 379.4 | 415.2 | 450.9 | 486.7 | 522.4 | 558.1 |
| transistors (mV) | -10.0 | 60.2 | 130.4 | 200.5 | 270.5 | 340.3 | 375.3 | 411.7 | 450.0 | 489.0 | 526.1 | 559.9 |

Things that did not work, or are left:

- A least-squares line through counts 0, 4, 8, 12, 16, with a core that never
  had EN, gave 4.98 mV at tt: 2.5 mV of fit and 2 mV of the missing EN state.
- The model does not follow the bend. A term for the pair's coupling (V_CL
  moving with V_CL - V_RL near balance) would take the error below a
  millivolt, but the equations of section 2 have no such term. It belongs with the
  pending line_coupling item.
- V_os is one number. The core's trip moves by about +-0.8 mV with its
  previous decision, which the model leaves out.
- The transistor run sets the weights by .ic, so the model bench does not
  exercise the write path (the column bench and cell_write do).
- The model's kickback, settling and noise are zero.

**CPU.** These are the ngspice seconds each run counts for itself, in the run
above:

- model: block runs of 18 to 25 s a corner (lines 10 to 15 s, offset 8 to
  9.5 s), and the transistor column of 209 to 244 s a corner, 20.3
  CPU-minutes over the five corners. The budget is 30.
- model_own: 18 to 19.5 s a corner, 1.6 CPU-minutes over the five. The budget
  is 2.
- Each Icarus compile and run takes about 0.2 s.
- The column runs 3.66 us: 8 warm-up cycles and 17 frames. Writing the
  weights through the logic would add 0.8 us, about 50 s a corner.

## 7. Icarus and Verilator

- Icarus 13 compiles and runs the model and its bench (`-g2012 -DFUNCTIONAL
  -DUNIT_DELAY=`, with the kit's primitives.v and sky130_fd_sc_hd.v for
  sar_ctrl's clock gates) in about 0.1 s.
- Verilator 5.046:
  - `verilator --lint-only -Wall model/column_analog.sv` is clean.
  - `verilator --lint-only -DFUNCTIONAL -DUNIT_DELAY= --top-module
    column_model model/column_model.sv model/column_analog.sv rtl/sar_ctrl.sv`
    with the kit's two Verilog files is clean at its default warnings.
  - With -Wall and a one-latch stand-in for the kit's clock gate, it warns
    only about the stand-in.
  - `verilator --binary --timing -Wno-lint -Wno-style` builds and runs the
    test bench, with the parameters given as -G. It prints the same 17 codes
    and V_CL as Icarus for the parameters of fs_cold above.
  - A first version of the bench armed its V_CL readout on RSTC's first
    rising edge. Icarus sees one from X at time 0, Verilator does not, so
    Verilator's printout read 0. The bench is now armed from the start.
  - The bench uses Icarus.
