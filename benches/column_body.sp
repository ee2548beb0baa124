* ---------------------------------------------------------------------------
* column_body  column with RTL control, shared by the column decks
* ---------------------------------------------------------------------------

.include ../column/cim_array.sp
.include ../column/column.sp
.include column_stimulus.sp

* -------------------------------- supplies ---------------------------------

Vdd          VDD      0 {vdd}
Vdd_buf      VDD_BUF  0 {vdd}
Vdd_clock    VDD_CLK  0 {vdd}

* bias reference: 2.5 uA sink with its output resistance
Ibias        IBIAS    0 2.5u
Rbias        IBIAS    0 10meg

* ---------------------------------- clock ----------------------------------

* 40 MHz, 200 ps edges, through a source resistance and a kit clock buffer
Vclk         CLK_source 0 PULSE(0 {vdd} 12.5n 0.2n 0.2n 12.3n 25n)
Rclk         CLK_source CLK_in 100
Xclock       CLK_in 0 0 VDD_CLK VDD_CLK CLK sky130_fd_sc_hd__clkbuf_4
* wire estimate: clock net and the logic's clock pins
Cwire_clk    CLK      0 20f

* --------------------------------- control ---------------------------------

* Inputs cross at half the supply. Drive outputs start low while the RTL
* is unknown; the code monitors show an unknown bit at half the supply.
.model to_logic   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_drive   dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model to_monitor dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

Ain          [ CLK RST_N RUN ACT15 ACT14 ACT13 ACT12 ACT11 ACT10 ACT9 ACT8
+ ACT7 ACT6 ACT5 ACT4 ACT3 ACT2 ACT1 ACT0 WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA
+ DOUT ]
+            [ CLK_d RST_N_d RUN_d ACT15_d ACT14_d ACT13_d ACT12_d ACT11_d
+ ACT10_d ACT9_d ACT8_d ACT7_d ACT6_d ACT5_d ACT4_d ACT3_d ACT2_d ACT1_d
+ ACT0_d WE_d WADDR3_d WADDR2_d WADDR1_d WADDR0_d WDATA_d DOUT_d ] to_logic
Acontrol     [ CLK_d RST_N_d RUN_d ACT15_d ACT14_d ACT13_d ACT12_d ACT11_d
+ ACT10_d ACT9_d ACT8_d ACT7_d ACT6_d ACT5_d ACT4_d ACT3_d ACT2_d ACT1_d
+ ACT0_d WE_d WADDR3_d WADDR2_d WADDR1_d WADDR0_d WDATA_d DOUT_d ]
+            [ RSTC_d RWL15_d RWL14_d RWL13_d RWL12_d RWL11_d RWL10_d RWL9_d
+ RWL8_d RWL7_d RWL6_d RWL5_d RWL4_d RWL3_d RWL2_d RWL1_d RWL0_d DAC4_d DAC3_d
+ DAC2_d DAC1_d DAC0_d DH_d EN_d WWL15_d WWL14_d WWL13_d WWL12_d WWL11_d
+ WWL10_d WWL9_d WWL8_d WWL7_d WWL6_d WWL5_d WWL4_d WWL3_d WWL2_d WWL1_d
+ WWL0_d WBL_d WBLB_d CODE4_d CODE3_d CODE2_d CODE1_d CODE0_d VALID_d WERR_d ] control
Adrive       [ RSTC_d RWL15_d RWL14_d RWL13_d RWL12_d RWL11_d RWL10_d RWL9_d
+ RWL8_d RWL7_d RWL6_d RWL5_d RWL4_d RWL3_d RWL2_d RWL1_d RWL0_d DAC4_d DAC3_d
+ DAC2_d DAC1_d DAC0_d DH_d EN_d WWL15_d WWL14_d WWL13_d WWL12_d WWL11_d
+ WWL10_d WWL9_d WWL8_d WWL7_d WWL6_d WWL5_d WWL4_d WWL3_d WWL2_d WWL1_d
+ WWL0_d WBL_d WBLB_d ]
+            [ RSTC RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6
+ RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 DAC4 DAC3 DAC2 DAC1 DAC0 DH EN WWL15 WWL14
+ WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0
+ WBL WBLB ] to_drive
Amonitor     [ CODE4_d CODE3_d CODE2_d CODE1_d CODE0_d VALID_d WERR_d ]
+            [ code4_monitor code3_monitor code2_monitor code1_monitor
+ code0_monitor valid_monitor werr_monitor ] to_monitor

* --------------------------------- column ----------------------------------

Xcolumn      RSTC RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 DAC0 DAC1 DAC2 DAC3 DAC4 DH EN WWL0 WWL1 WWL2
+ WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL
+ WBLB RUN IBIAS DOUT VDD VDD_BUF 0 column

* ----------------------------------- run -----------------------------------

* The latch resolves from its equalized point in about a nanosecond; at the
* default truncation tolerance (trtol 7) a step grown across the equalizer
* release integrates that trajectory wrongly. trtol 1 holds the step to the
* regeneration where it happens, with gear against ringing, and lets it grow
* to 1 ns between decisions: against a 0.1 ns bound on every step it gives
* the same 42 decisions with regeneration times within 17 ps and column
* voltages within 0.05 mV, in two thirds of the time (doc/convergence.md,
* section 9). KLU gave the same codes as the default solver, a fifth faster,
* on the single-stage comparator.
* Only the table's vectors are kept, so a run holds 0.5 GB, not 1.5.
.option method=gear klu trtol=1
.save v(valid_monitor) v(code4_monitor) v(code3_monitor) v(code2_monitor) v(code1_monitor) v(code0_monitor)
+ v(xcolumn.en_buf) v(xcolumn.cl) v(xcolumn.rl)
.tran 0.5n {stop_time} 0 1n

.control
run
* table for benches/codes.py, on an even 0.5 ns grid
linearize v(valid_monitor) v(code4_monitor) v(code3_monitor) v(code2_monitor) v(code1_monitor) v(code0_monitor) v(xcolumn.en_buf) v(xcolumn.cl) v(xcolumn.rl)
set wr_singlescale
set wr_vecnames
wrdata column_codes.txt v(valid_monitor) v(code4_monitor) v(code3_monitor) v(code2_monitor) v(code1_monitor) v(code0_monitor) v(xcolumn.en_buf) v(xcolumn.cl) v(xcolumn.rl)
.endc
