# Conversion control: benches, flow and routed checks

sar_ctrl (rtl/sar_ctrl.sv) runs the column's frame of eight 40 MHz cycles,
holds the successive-approximation register and takes weight writes while RUN
is low. It is checked in three ways: an Icarus reset test, a self-checking
bench around the real-number column model, and the kit's stock OpenROAD flow
on sky130_fd_sc_hd. All three are command benches of signoff/yarcol.toml
(signoff/parts/logic.toml) with no corners of their own, so their rows are
judged once, at tt.

## 1. Reset test

benches/logic/reset_tb.sv compiles sar_ctrl with the kit's functional cell
models (as `make rtl` does) and pulls RST_N low for four cycles with the clock
running. A comparator stand-in in the testbench drives DOUT unknown (X) until
the first EN pulse of the first frame, and then decides each trial from the
count of active read word lines. Every output bit (49 in all) is sampled 1 ns
before each clock edge from the release of reset through idle, the start-up
wait, three frames, a write and a write request while RUN is high. The bench
prints `unknown_outputs`, the number of output bits that were X or Z at any
sample (row logic_reset, at most 0). It gave 0 in
`signoff sim signoff/yarcol.toml logic_reset` (2026-12-26, commit 322faea).

The test was also run on a scratch copy with the MSB registered at the edge
that ends phase 1 (the fault of section 3); it reported 6 unknown outputs
(DAC bits 4 and 3, EN, and CODE bits 4, 3 and 0), so the unknown DOUT before
the first decision is seen.

## 2. Logic bench

benches/logic/bench_tb.sv drives column_model (model/column_model.sv, which
holds sar_ctrl as u_ctrl and column_analog as u_analog) from its pins at
nominal lines of 45 Cu, so every code is decided by the logic. It counts
failed checks and prints `failures` (row logic_bench, at most 0) and the
number of checks. The bench fails if it runs longer than 500 us of simulated
time. The cases are listed below.

| case | what is checked |
|---|---|
| counts 0 to 16 | all 16 weights written 1; each count as ACT with that many ones, rotated along the column; the code, and 5 decisions a frame (1 for code 16) |
| frame sequence 1, 0, 16, 0, 15 | a stale decision must not set bit 4 of the next frame |
| WE while RUN is high | WERR set, dut.u_analog.w unchanged, no word-line pulse, codes of that frame and the next right |
| RUN falls in mid-frame | no VALID for the cut frame, lines held in reset, the next three codes right after RUN rises again |
| reset in mid-conversion | CODE, VALID and WERR cleared, column in phase 0 during reset, the next three codes right |
| 1010 and 0101 in consecutive rows | written at the highest rate (one row every two cycles) with WADDR and WDATA moved to another row and value right after each write; read back through dut.u_analog.w and by 16 conversions with one-hot ACT |

Monitors run through the whole bench: at every EN rise the read word lines
must equal the frame's ACT with DH and RSTC low; every word-line pulse must
select exactly the row written and come only while RUN is low; the bit lines
must not move while any word line is high.

The model is built alongside on its own branch, so the bench has been run
here only against a throw-away model of the same interface outside the
project (0 failures in 956 checks, Icarus 13). In this tree without
model/, the bench cannot compile and logic_bench stays on the pending list.
Run against the same throw-away model, the bench also caught scratch-copy
mutations of the RTL: write requests taken while RUN is high, the word line
driven by the pending flag instead of the low-half pulse, the CODE LSB taken
without the early-stop mask, EN pulses after an early stop, and bit 4 not
preset in phase 0.

## 3. Planted fault

tests/faults/msb_early.patch registers the MSB at the edge that ends phase 1,
before the first decision of the frame (the failing case L1 of the design
review). Bit 4 then takes the previous frame's DOUT, and a stale 1 ends the
search early with code 16. Its [[fault]] entry builds with `make rtl` and must
fail spec:logic_bench. `signoff run signoff/yarcol.toml --only faults -j 2`
on a scratch copy of the tree with the throw-away model added (and the other
faults' entries removed) passed the faults check: the patched bench gave 61
failures in 746 checks, the unpatched one 0.

## 4. Flow

flow/run.sh runs sar_ctrl through OpenROAD-flow-scripts ($FLOW_HOME, make
target finish) with flow/config.mk, and flow/figures.py prints the bench's
figures from the detailed router's log, its DRC report and the per-corner
slack report that flow/slack.tcl writes on the final, RCX-extracted design.
Every run starts from an empty build/flow. The settings are given below.

| setting | value |
|---|---|
| platform | sky130hd (sky130_fd_sc_hd) |
| clock | CLK, 25 ns (40 MHz), 0.1 ns uncertainty |
| library corners | slow: ss_100C_1v60, fast: ff_n40C_1v95 (CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES) |
| derate | 5 %, early and late, cells and nets (set_timing_derate 0.95, 1.05) |
| repair margins | HOLD_SLACK_MARGIN 0.2 ns, SETUP_SLACK_MARGIN 0.2 ns |
| seed | OR_SEED 1 |
| clock tree | CTS_BUF_LIST clkbuf_1, clkbuf_2, clkbuf_4 |
| floorplan | CORE_UTILIZATION 30 %, PLACE_DENSITY 0.55 |
| inputs | launched at CLK rise, 1 to 5 ns; DOUT 1 to 10 ns after CLK falls (the frame's EN-to-DOUT budget) |
| outputs | 0 to 5 ns before CLK rise, 20 fF load |

The libraries were chosen as the kit's nearest views outside the column's
range (1.71 to 1.89 V, -20 to 85 C). The slowest path at the slow corner
runs from DOUT, 10 ns after CLK falls, to the SAR register.

The flow's default clock-tree buffers were all clkbuf_16 (14 of them for 41
registers and 5 clock gates), and OpenSTA's vectorless estimate at the slow
corner put 72 of the block's 101 uW in the clock network; with the buffer
list above it puts 30 of 59 uW there, at 0.14 ns less setup slack.

The results below are from `signoff sim signoff/yarcol.toml flow` on
2026-12-26 at commit 2271860. The bench took 118.5 CPU-seconds (108.4 user,
10.1 system) in 117 s of wall time on one core; an earlier `bash flow/run.sh`
on the same flow sources gave the same figures.

| figure | slow | fast | worst | row |
|---|---|---|---|---|
| setup slack | 1.569 ns | 2.138 ns | 1.569 ns | flow_setup, at least 0 |
| hold slack | 0.310 ns | 0.197 ns | 0.197 ns | flow_hold, at least 0 |
| routing violations (DRC and antenna) | | | 0 | flow_route, at most 0 |

The routed block is 74.9 um square and holds 241 logic cells: the 140-cell
netlist after resizing, a clock tree of 13 clkbuf_4, 2 clkbuf_1 and a load
inverter, 74 port buffers (clkdlybuf4s15_1, the flow's choice) and 11 hold
buffers (dlygate4sd3_1), with 70 tap and 449 fill cells. The hold buffers sit
on RST_N, on WDATA and WADDR, whose registers are clocked through the write
clock gate well after the 1 ns least input delay, and on a few internal nets.
Detailed routing ends with no violation.

## 5. Routed checks outside CI

`make routed` types the flow's routed netlist out as kit-cell SPICE with each
net's routed wire capacitance from 6_final.spef (tools/gates_to_spice.py
--spef), then runs flow/write_order.tcl in OpenROAD and the benches of
sweeps/routed.toml.

### 5.1 Order of the word line and the bit lines

flow/write_order.tcl reads the final database with both library corners and
the extracted wiring, and reports the earliest rise and latest fall of the
word-line pulse at WWL (through the word-line clock gate, from the CLK edge
that starts each) and the earliest and latest edges of WBL and WBLB after CLK
rises. flow/write_order.py turns them into margins. The control takes no
write at the edge that ends a word-line pulse, so the bit lines move one
period after it at the soonest. The figures below are from the commands of
`make routed` run by hand on the flow run of section 4 (2026-12-26).

| margin | slow | fast |
|---|---|---|
| bit lines settled before WWL rises | 12.05 ns | 12.34 ns |
| WWL fallen before the bit lines move (one period later) | 24.88 ns | 24.95 ns |
| the same, had both moved at one edge | -0.12 ns | -0.05 ns |

The last line shows why the write data and address are held for the cycle
after each pulse: launched at the same edge, the routed bit lines would move
before the word line falls, at both corners.

### 5.2 Write and read-back

benches/routed_writes.sp writes 1010 and then 0101 into rows 0 to 15 in
order through the routed logic (kit-cell transistors with the routed wire
capacitance) and the column's drivers, each cell starting at the value
opposite to its first write, so every one of the 32 writes flips its cell. It
reads each pattern back as the codes of all, odd and even rows (8, 8, 0 and
8, 0, 8) and prints `write_fails` (stored weights checked at the cells before
each pattern's reads) and `read_fails`. The runs were made by hand with the
commands of `make routed`, one corner a command, on the schematic netlists
with the drawn comparator core extracted.

| corner | write_fails | read_fails | codes | run |
|---|---|---|---|---|
| ff_hot | 0 | 0 | 8, 8, 0, 8, 0, 8 | 26.6 CPU-minutes |
| ss_cold | 0 | 0 | 8, 8, 0, 8, 0, 8 | 29.5 CPU-minutes |

### 5.3 Power

benches/power_routed.sp is the power deck (benches/power_body.sp) with the
routed logic, whose clock tree and wires replace the 20 fF clock-wire estimate
of the synthesised deck. Both decks were run at tt on 2026-12-26 on the same
netlists, the synthesised one by `signoff sim signoff/yarcol.toml power
--corner tt` (12.2 CPU-minutes) and the routed one by `signoff sim
sweeps/routed.toml power_routed --corner tt` (23.2 CPU-minutes). Both gave
the right codes (15 and 16). The power deck as it stood before its body moved
to benches/power_body.sp (commit 85c8fe1) gave the same figures to five
digits on the same netlists. The table gives the shares at count 15.

| share | synthesised logic | routed logic |
|---|---|---|
| analog (comparator, array and DAC lines) | 65.6 uW | 65.8 uW |
| array and DAC drivers | 7.0 uW | 6.9 uW |
| logic | 31.7 uW | 64.2 uW |
| clock input buffer | 7.3 uW | 2.6 uW |
| total, count 15 | 111.7 uW | 139.5 uW |
| total, count 16 | 89.2 uW | 112.4 uW |

The routed column misses the specification's 120 uW at count 15 by 19.5 uW.
The logic and its clock take 27.8 uW more once routed: the clock tree, 74 port
buffers, 11 hold buffers and the routed wires, against the 20 fF estimate
that the clock input buffer drives in the synthesised deck. This is listed as
unmet (routed_power in signoff/pending). The flow's port buffers and the hold
buffers on the write inputs are the first levers; they were not tried here.
