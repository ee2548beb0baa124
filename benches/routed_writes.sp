* ---------------------------------------------------------------------------
* routed_writes  alternating weights in consecutive rows, logic as routed
* ---------------------------------------------------------------------------

.include $ROOT/build/routed/sar_ctrl.spice
.include ../column/cim_array.sp
.include ../column/column.sp
.include routed_writes_stimulus.sp

.subckt column_comparator INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
Xcore INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS comparator_core
.ends column_comparator

* -------------------------------- supplies ---------------------------------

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

* routed netlist with its wire capacitance, ports in the module's order
Xlogic       CLK RST_N RUN ACT15 ACT14 ACT13 ACT12 ACT11 ACT10 ACT9 ACT8 ACT7
+ ACT6 ACT5 ACT4 ACT3 ACT2 ACT1 ACT0 WE WADDR3 WADDR2 WADDR1 WADDR0 WDATA DOUT
+ RSTC RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3
+ RWL2 RWL1 RWL0 DAC4 DAC3 DAC2 DAC1 DAC0 DH EN WWL15 WWL14 WWL13 WWL12 WWL11
+ WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 WBL WBLB CODE4 CODE3
+ CODE2 CODE1 CODE0 VALID WERR VDD_LOGIC 0 sar_ctrl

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

* Every cell starts at the value opposite to its first write, so each of
* the 32 writes flips its cell
.ic v(xcolumn.xarray.xcell0.qb)=0 v(xcolumn.xarray.xcell1.q)=0
+ v(xcolumn.xarray.xcell2.qb)=0 v(xcolumn.xarray.xcell3.q)=0
+ v(xcolumn.xarray.xcell4.qb)=0 v(xcolumn.xarray.xcell5.q)=0
+ v(xcolumn.xarray.xcell6.qb)=0 v(xcolumn.xarray.xcell7.q)=0
+ v(xcolumn.xarray.xcell8.qb)=0 v(xcolumn.xarray.xcell9.q)=0
+ v(xcolumn.xarray.xcell10.qb)=0 v(xcolumn.xarray.xcell11.q)=0
+ v(xcolumn.xarray.xcell12.qb)=0 v(xcolumn.xarray.xcell13.q)=0
+ v(xcolumn.xarray.xcell14.qb)=0 v(xcolumn.xarray.xcell15.q)=0

* ---------------------------------- checks ----------------------------------

* frame starts as levels, read by the control section
Vframe0      frame_0   0 {frame0_start}
Vframe1      frame_1   0 {frame1_start}
Vframe2      frame_2   0 {frame2_start}
Vframe3      frame_3   0 {frame3_start}
Vframe4      frame_4   0 {frame4_start}
Vframe5      frame_5   0 {frame5_start}

* The latch decides within the step limit of the column bench
.option method=gear klu
.tran 0.5n {stop_time} 0 0.1n
.save v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(frame_0) v(frame_1) v(frame_2) v(frame_3) v(frame_4) v(frame_5)
.save v(xcolumn.xarray.xcell0.q) v(xcolumn.xarray.xcell1.q)
+ v(xcolumn.xarray.xcell2.q) v(xcolumn.xarray.xcell3.q)
+ v(xcolumn.xarray.xcell4.q) v(xcolumn.xarray.xcell5.q)
+ v(xcolumn.xarray.xcell6.q) v(xcolumn.xarray.xcell7.q)
+ v(xcolumn.xarray.xcell8.q) v(xcolumn.xarray.xcell9.q)
+ v(xcolumn.xarray.xcell10.q) v(xcolumn.xarray.xcell11.q)
+ v(xcolumn.xarray.xcell12.q) v(xcolumn.xarray.xcell13.q)
+ v(xcolumn.xarray.xcell14.q) v(xcolumn.xarray.xcell15.q)

.control
run
let high = v(vdd)[0]

* weights stored before each pattern's first frame (frames 0 and 3):
* 1010 (odd rows 1), then 0101
let write_fails = 0
let pattern = 0
while pattern < 2
  let first = pattern*3
  set node = "frame_{$&first}"
  let t_check = v($node)[0] - 200n
  let row = 0
  while row < 16
    set node = "xcolumn.xarray.xcell{$&row}.q"
    let stored = -high
    meas tran stored find v($node) at=$&t_check
    let wanted = (row - 2*floor(row/2)) * (1 - pattern) + (1 - (row - 2*floor(row/2))) * pattern
    if floor(stored/high + 0.5) ne wanted
      let write_fails = write_fails + 1
      echo "row $&row of pattern $&pattern stored the wrong weight"
    end
    let row = row + 1
  end
  let pattern = pattern + 1
end

* codes of the reads: all rows, odd rows, even rows, for each pattern
let expected = vector(6)
let expected[0] = 8
let expected[1] = 8
let expected[2] = 0
let expected[3] = 8
let expected[4] = 0
let expected[5] = 8
let read_fails = 0
let frame = 0
while frame < 6
  set node = "frame_{$&frame}"
  let t_code = v($node)[0] + 190n
  let bit0 = -high
  meas tran bit0 find v(code0) at=$&t_code
  meas tran bit1 find v(code1) at=$&t_code
  meas tran bit2 find v(code2) at=$&t_code
  meas tran bit3 find v(code3) at=$&t_code
  meas tran bit4 find v(code4) at=$&t_code
  let code = floor(bit0/high+0.5) + 2*floor(bit1/high+0.5) + 4*floor(bit2/high+0.5) + 8*floor(bit3/high+0.5) + 16*floor(bit4/high+0.5)
  echo "frame $&frame code $&code"
  if code ne expected[frame]
    let read_fails = read_fails + 1
  end
  let frame = frame + 1
end
print write_fails read_fails
.endc

.end
