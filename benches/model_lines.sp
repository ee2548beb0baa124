* model_lines  column and reference lines for the model's parameters (benches/model.py)
* ---------------------------------------------------------------------------
* A block run of the command bench benches/model.py, which fills the @...@
* fields and runs it once a corner as lines.sp in $SIGNOFF_DIR.
*
* The weight array and the reference DAC on their lines, each line on its input
* of the comparator core as configured, as in the column: the input pair couples
* each line into the other, so both lines are read with the other one in place.
* Weights are all 1 (.ic on the cells).
* Frame f (75 ns): RSTC from 1 to 26 ns with DH high (reset), then at 38.5 ns
* the rows of count n rise and the DAC takes code c with DH low, as at the
* falling edge of phi1; both lines are read at 63.5 ns, where the column's first
* EN rises (the MSB decision). An EN pulse follows (64.5 to 74.5 ns), 64 ns
* before the next frame's read, as the last decision of a conversion comes
* 87.5 ns before the next MSB decision in the column: the state that it leaves
* in the core moves CL by about 0.5 mV (doc/model.md). Its decision is not read: the
* 0.5 ns step below does not integrate a latch decision. model.py types out the
* frames and the reads, and fits V_CL over counts 0 to 16 at the MSB trial
* (c = 16) and V_RL over the one-bit codes 1, 2, 4, 8, 16 with the count at the
* code. Drivers are kit buf_1 cells on the supply, as column/column.sp's.

* ------------------------------- models, cells ------------------------------
* models and corner ($SIGNOFF_HEADER)
.include @HEADER@
* cim_cell, ref_dac, bias and comparator_core as configured ($SIGNOFF_NETLIST)
.include @NETLIST@
* the kit's logic cells that the drivers use, written by model.py
.include @CELLS@
* the array above the cells
.include @ROOT@/column/cim_array.sp

* ---------------------------------- supply ----------------------------------
Vdd    vdd 0 {vdd}
Vss    vss 0 0

* ------------------------------- array and DAC -------------------------------
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vss vss rstc cl vdd vss cim_array
Xdac   d0 d1 d2 d3 d4 dh rstc rl vdd vss ref_dac

* the comparator core, preamp biased, EN from a kit buf_2 and DOUT, DOUTB on
* kit buf_1 cells, as in column/column.sp
Xcomp  cl rl vbp en lp ln eq dout doutb vdd vss comparator_core
Xb_en  en_s vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xs_d   dout  vss vss vdd vdd dout_buf  sky130_fd_sc_hd__buf_1
Xs_db  doutb vss vss vdd vdd doutb_buf sky130_fd_sc_hd__buf_1
Xbias  ibias vdd vbp vdd vss bias
Ibias  ibias 0 2.5u
Rbias  ibias 0 10meg

* ------------------------------ weights all 1 ------------------------------
.ic v(xarray.xcell0.qb)=0 v(xarray.xcell1.qb)=0 v(xarray.xcell2.qb)=0
+ v(xarray.xcell3.qb)=0 v(xarray.xcell4.qb)=0 v(xarray.xcell5.qb)=0
+ v(xarray.xcell6.qb)=0 v(xarray.xcell7.qb)=0 v(xarray.xcell8.qb)=0
+ v(xarray.xcell9.qb)=0 v(xarray.xcell10.qb)=0 v(xarray.xcell11.qb)=0
+ v(xarray.xcell12.qb)=0 v(xarray.xcell13.qb)=0 v(xarray.xcell14.qb)=0
+ v(xarray.xcell15.qb)=0

* ------------------------------ drivers -------------------------------------
Xb_rstc rstc_s vss vss vdd vdd rstc sky130_fd_sc_hd__buf_1
Xb_dh   dh_s   vss vss vdd vdd dh   sky130_fd_sc_hd__buf_1
Xb_d0   d0_s   vss vss vdd vdd d0   sky130_fd_sc_hd__buf_1
Xb_d1   d1_s   vss vss vdd vdd d1   sky130_fd_sc_hd__buf_1
Xb_d2   d2_s   vss vss vdd vdd d2   sky130_fd_sc_hd__buf_1
Xb_d3   d3_s   vss vss vdd vdd d3   sky130_fd_sc_hd__buf_1
Xb_d4   d4_s   vss vss vdd vdd d4   sky130_fd_sc_hd__buf_1
Xb_r0   rwl0_s  vss vss vdd vdd rwl0  sky130_fd_sc_hd__buf_1
Xb_r1   rwl1_s  vss vss vdd vdd rwl1  sky130_fd_sc_hd__buf_1
Xb_r2   rwl2_s  vss vss vdd vdd rwl2  sky130_fd_sc_hd__buf_1
Xb_r3   rwl3_s  vss vss vdd vdd rwl3  sky130_fd_sc_hd__buf_1
Xb_r4   rwl4_s  vss vss vdd vdd rwl4  sky130_fd_sc_hd__buf_1
Xb_r5   rwl5_s  vss vss vdd vdd rwl5  sky130_fd_sc_hd__buf_1
Xb_r6   rwl6_s  vss vss vdd vdd rwl6  sky130_fd_sc_hd__buf_1
Xb_r7   rwl7_s  vss vss vdd vdd rwl7  sky130_fd_sc_hd__buf_1
Xb_r8   rwl8_s  vss vss vdd vdd rwl8  sky130_fd_sc_hd__buf_1
Xb_r9   rwl9_s  vss vss vdd vdd rwl9  sky130_fd_sc_hd__buf_1
Xb_r10  rwl10_s vss vss vdd vdd rwl10 sky130_fd_sc_hd__buf_1
Xb_r11  rwl11_s vss vss vdd vdd rwl11 sky130_fd_sc_hd__buf_1
Xb_r12  rwl12_s vss vss vdd vdd rwl12 sky130_fd_sc_hd__buf_1
Xb_r13  rwl13_s vss vss vdd vdd rwl13 sky130_fd_sc_hd__buf_1
Xb_r14  rwl14_s vss vss vdd vdd rwl14 sky130_fd_sc_hd__buf_1
Xb_r15  rwl15_s vss vss vdd vdd rwl15 sky130_fd_sc_hd__buf_1

* ------------------------------ frames --------------------------------------
@STIMULUS@

* -------------------------------- analysis --------------------------------
* reltol as thresholds.sp (doc/convergence.md); the 0.5 ns step bounds the
* time step. KLU gives the same lines to the printed digit, in 17 % less time.
.option reltol=1e-3 klu
.tran 0.5n @STOP@
.save v(cl) v(rl) v(vdd)

.control
run
@READS@
quit
.endc
.end
