* ---------------------------------------------------------------------------
* power_body  column and logic under the power stimulus, shared by the power decks
* ---------------------------------------------------------------------------

.include ../column/cim_array.sp
.include ../column/column.sp
.include power_stimulus.sp

.subckt column_comparator INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
Xcore INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS comparator_core
.ends column_comparator

* -------------------------------- supplies ---------------------------------

* one source for each share of the power
Vdd          VDD       0 {vdd}
Vdd_buf      VDD_BUF   0 {vdd}
Vdd_logic    VDD_LOGIC 0 {vdd}
Vdd_clock    VDD_CLK   0 {vdd}

* bias reference: 2.5 uA sink with its output resistance
Ibias        IBIAS     0 2.5u
Rbias        IBIAS     0 10meg

* ---------------------------------- clock ----------------------------------

* 40 MHz, 200 ps edges, through a source resistance and a kit clock buffer
Vclk         CLK_source 0 PULSE(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
Rclk         CLK_source CLK_in 100
Xclock       CLK_in 0 0 VDD_CLK VDD_CLK CLK sky130_fd_sc_hd__clkbuf_4

* ---------------------------------- logic ----------------------------------

* logic netlist, ports in the module's order, buses from the MSB
Xlogic       CLK RST_N RUN ACT15 ACT14 ACT13 ACT12 ACT11 ACT10 ACT9 ACT8 ACT7
+ ACT6 ACT5 ACT4 ACT3 ACT2 ACT1 ACT0 WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA DOUT
+ RSTC RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3
+ RWL2 RWL1 RWL0 DAC4 DAC3 DAC2 DAC1 DAC0 DH EN WWL15 WWL14 WWL13 WWL12 WWL11
+ WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 WBL WBLB CODE4 CODE3
+ CODE2 CODE1 CODE0 VALID WERR VDD_LOGIC 0 sar_ctrl

* outputs that leave the column: wire to the next block
Cwire_code0  CODE0     0 5f
Cwire_code1  CODE1     0 5f
Cwire_code2  CODE2     0 5f
Cwire_code3  CODE3     0 5f
Cwire_code4  CODE4     0 5f
Cwire_valid  VALID     0 5f
Cwire_werr   WERR      0 5f

* --------------------------------- column ----------------------------------

Xcolumn      RSTC RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 DAC0 DAC1 DAC2 DAC3 DAC4 DH EN WWL0 WWL1 WWL2
+ WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL
+ WBLB RUN IBIAS DOUT VDD VDD_BUF 0 column

* -------------------------------- measures ---------------------------------

* frame 0 of each count settles; frames 1..3 (count 15) and 5..7 (count 16)
* are averaged. The window ends sit on nodes so the control section reads them.
* No logic event lands on a breakpoint here, so the step would grow to 0.5 ns
* across the latch's equalizer release and the decision could come out
* wrong: the step is held to 0.1 ns, with gear against ringing.
Vwindow15_from  window15_from 0 {frame1_start}
Vwindow15_to    window15_to   0 {frame4_start}
Vwindow16_from  window16_from 0 {frame5_start}
Vwindow16_to    window16_to   0 {frame7_start+200n}

* KLU gave the same figures as the default solver in 17 minutes of one core
* at tt against 22, on the single-stage comparator. Only the measured vectors
* are kept. trtol 1 with a 1 ns bound, as the column decks, did not run
* faster here: the logic's switching sets the step (doc/convergence.md,
* section 9).
.option method=gear klu
.save v(vdd) i(vdd) v(vdd_buf) i(vdd_buf) v(vdd_logic) i(vdd_logic) v(vdd_clk) i(vdd_clock)
+ v(window15_from) v(window15_to) v(window16_from) v(window16_to) v(code0) v(code1) v(code2) v(code3) v(code4)
.tran 0.5n {stop_time} 0 0.1n

.control
run
let p_analog  = -1e6 * i(vdd)       * v(vdd)
let p_buffers = -1e6 * i(vdd_buf)   * v(vdd_buf)
let p_logic   = -1e6 * i(vdd_logic) * v(vdd_logic)
let p_clock   = -1e6 * i(vdd_clock) * v(vdd_clk)
let p_total   = p_analog + p_buffers + p_logic + p_clock
let from15 = v(window15_from)[0]
let to15   = v(window15_to)[0]
let from16 = v(window16_from)[0]
let to16   = v(window16_to)[0]

* power, whole column and its shares
meas tran p_uw          avg p_total   from=$&from15 to=$&to15
meas tran p_uw          avg p_total   from=$&from16 to=$&to16
meas tran p15_analog_uw  avg p_analog  from=$&from15 to=$&to15
meas tran p15_buffers_uw avg p_buffers from=$&from15 to=$&to15
meas tran p15_logic_uw   avg p_logic   from=$&from15 to=$&to15
meas tran p15_clock_uw   avg p_clock   from=$&from15 to=$&to15
meas tran p16_analog_uw  avg p_analog  from=$&from16 to=$&to16
meas tran p16_buffers_uw avg p_buffers from=$&from16 to=$&to16
meas tran p16_logic_uw   avg p_logic   from=$&from16 to=$&to16
meas tran p16_clock_uw   avg p_clock   from=$&from16 to=$&to16

* codes of the last frame of each count, as a check that the logic converts
meas tran code15_bit0 find v(code0) at=$&to15
meas tran code15_bit1 find v(code1) at=$&to15
meas tran code15_bit2 find v(code2) at=$&to15
meas tran code15_bit3 find v(code3) at=$&to15
meas tran code15_bit4 find v(code4) at=$&to15
meas tran code16_bit0 find v(code0) at=$&to16
meas tran code16_bit1 find v(code1) at=$&to16
meas tran code16_bit2 find v(code2) at=$&to16
meas tran code16_bit3 find v(code3) at=$&to16
meas tran code16_bit4 find v(code4) at=$&to16
let high = v(vdd)[0]
let code_15 = floor(code15_bit0/high+0.5) + 2*floor(code15_bit1/high+0.5) + 4*floor(code15_bit2/high+0.5) + 8*floor(code15_bit3/high+0.5) + 16*floor(code15_bit4/high+0.5)
let code_16 = floor(code16_bit0/high+0.5) + 2*floor(code16_bit1/high+0.5) + 4*floor(code16_bit2/high+0.5) + 8*floor(code16_bit3/high+0.5) + 16*floor(code16_bit4/high+0.5)
print code_15 code_16
.endc
