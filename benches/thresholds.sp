* ---------------------------------------------------------------------------
* thresholds  DAC trial levels against column count midpoints
* ---------------------------------------------------------------------------
* Frame f (75 ns): reset, release, then floor(f/2) cells active against trial
* code ceil(f/2). Trial c thus meets counts c-1 and c in frames 2c-1 and 2c.
* The input pair couples the two lines through its tail, so each line
* difference is taken with both lines in place in one frame.

.include $ROOT/column/cim_array.sp

* ---------------------------------- supply ----------------------------------
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ------------------------------- array and DAC -------------------------------
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vss vss rstc cl vdd vss cim_array
Xdac d0 d1 d2 d3 d4 dh rstc rl vdd vss ref_dac

* comparator input: the core with its latch off (EN low), preamp biased
Xcomp  cl rl vbp vss lp ln eq dout doutb vdd vss comparator_core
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

* --------------------------------- stimuli ---------------------------------
* kit buffers from 100 ohm sources with 100 ps edges; phi0 reset from 1 ns,
* phi1 falling edge at 38.5 ns, lines read at 72 ns
.param tr=100p rs=100
Vrstc  rstc_s 0 PULSE(0 {vdd} 1n    {tr} {tr} 24.9n 75n)
Vwin   win_s  0 PULSE(0 {vdd} 38.5n {tr} {tr} 37.4n 75n)
Vdh    dh_s   0 PULSE({vdd} 0 38.5n {tr} {tr} 37.4n 75n)

Vcode0 code0_s 0 PULSE(0 {vdd} 75n {tr} {tr} 149.8n 300n)
Vcode1 code1_s 0 PULSE(0 {vdd} 225n {tr} {tr} 299.8n 600n)
Vcode2 code2_s 0 PULSE(0 {vdd} 525n {tr} {tr} 599.8n 1200n)
Vcode3 code3_s 0 PULSE(0 {vdd} 1125n {tr} {tr} 1199.8n 2400n)
Vcode4 code4_s 0 PULSE(0 {vdd} 2325n {tr} {tr} 2399.8n 4800n)

Vrwl0  rwl0_s  0 PULSE(0 {vdd} 188.5n {tr} {tr} 37.4n 75n)
Vrwl1  rwl1_s  0 PULSE(0 {vdd} 338.5n {tr} {tr} 37.4n 75n)
Vrwl2  rwl2_s  0 PULSE(0 {vdd} 488.5n {tr} {tr} 37.4n 75n)
Vrwl3  rwl3_s  0 PULSE(0 {vdd} 638.5n {tr} {tr} 37.4n 75n)
Vrwl4  rwl4_s  0 PULSE(0 {vdd} 788.5n {tr} {tr} 37.4n 75n)
Vrwl5  rwl5_s  0 PULSE(0 {vdd} 938.5n {tr} {tr} 37.4n 75n)
Vrwl6  rwl6_s  0 PULSE(0 {vdd} 1088.5n {tr} {tr} 37.4n 75n)
Vrwl7  rwl7_s  0 PULSE(0 {vdd} 1238.5n {tr} {tr} 37.4n 75n)
Vrwl8  rwl8_s  0 PULSE(0 {vdd} 1388.5n {tr} {tr} 37.4n 75n)
Vrwl9  rwl9_s  0 PULSE(0 {vdd} 1538.5n {tr} {tr} 37.4n 75n)
Vrwl10 rwl10_s 0 PULSE(0 {vdd} 1688.5n {tr} {tr} 37.4n 75n)
Vrwl11 rwl11_s 0 PULSE(0 {vdd} 1838.5n {tr} {tr} 37.4n 75n)
Vrwl12 rwl12_s 0 PULSE(0 {vdd} 1988.5n {tr} {tr} 37.4n 75n)
Vrwl13 rwl13_s 0 PULSE(0 {vdd} 2138.5n {tr} {tr} 37.4n 75n)
Vrwl14 rwl14_s 0 PULSE(0 {vdd} 2288.5n {tr} {tr} 37.4n 75n)
Vrwl15 rwl15_s 0 PULSE(0 {vdd} 2438.5n {tr} {tr} 37.4n 75n)

Rrstc  rstc_s rstc_a {rs}
Rwin   win_s  win_a  {rs}
Rdh    dh_s   dh_a   {rs}
Rcode0 code0_s code0_a {rs}
Rcode1 code1_s code1_a {rs}
Rcode2 code2_s code2_a {rs}
Rcode3 code3_s code3_a {rs}
Rcode4 code4_s code4_a {rs}
Rrwl0  rwl0_s  rwl0_a  {rs}
Rrwl1  rwl1_s  rwl1_a  {rs}
Rrwl2  rwl2_s  rwl2_a  {rs}
Rrwl3  rwl3_s  rwl3_a  {rs}
Rrwl4  rwl4_s  rwl4_a  {rs}
Rrwl5  rwl5_s  rwl5_a  {rs}
Rrwl6  rwl6_s  rwl6_a  {rs}
Rrwl7  rwl7_s  rwl7_a  {rs}
Rrwl8  rwl8_s  rwl8_a  {rs}
Rrwl9  rwl9_s  rwl9_a  {rs}
Rrwl10 rwl10_s rwl10_a {rs}
Rrwl11 rwl11_s rwl11_a {rs}
Rrwl12 rwl12_s rwl12_a {rs}
Rrwl13 rwl13_s rwl13_a {rs}
Rrwl14 rwl14_s rwl14_a {rs}
Rrwl15 rwl15_s rwl15_a {rs}

Xbrstc rstc_a vss vss vdd vdd rstc sky130_fd_sc_hd__buf_2
Xbdh   dh_a   vss vss vdd vdd dh   sky130_fd_sc_hd__buf_2
Xand0  code0_a win_a vss vss vdd vdd d0  sky130_fd_sc_hd__and2_1
Xand1  code1_a win_a vss vss vdd vdd d1  sky130_fd_sc_hd__and2_1
Xand2  code2_a win_a vss vss vdd vdd d2  sky130_fd_sc_hd__and2_1
Xand3  code3_a win_a vss vss vdd vdd d3  sky130_fd_sc_hd__and2_1
Xand4  code4_a win_a vss vss vdd vdd d4  sky130_fd_sc_hd__and2_1
Xbrwl0  rwl0_a  vss vss vdd vdd rwl0  sky130_fd_sc_hd__buf_2
Xbrwl1  rwl1_a  vss vss vdd vdd rwl1  sky130_fd_sc_hd__buf_2
Xbrwl2  rwl2_a  vss vss vdd vdd rwl2  sky130_fd_sc_hd__buf_2
Xbrwl3  rwl3_a  vss vss vdd vdd rwl3  sky130_fd_sc_hd__buf_2
Xbrwl4  rwl4_a  vss vss vdd vdd rwl4  sky130_fd_sc_hd__buf_2
Xbrwl5  rwl5_a  vss vss vdd vdd rwl5  sky130_fd_sc_hd__buf_2
Xbrwl6  rwl6_a  vss vss vdd vdd rwl6  sky130_fd_sc_hd__buf_2
Xbrwl7  rwl7_a  vss vss vdd vdd rwl7  sky130_fd_sc_hd__buf_2
Xbrwl8  rwl8_a  vss vss vdd vdd rwl8  sky130_fd_sc_hd__buf_2
Xbrwl9  rwl9_a  vss vss vdd vdd rwl9  sky130_fd_sc_hd__buf_2
Xbrwl10 rwl10_a vss vss vdd vdd rwl10 sky130_fd_sc_hd__buf_2
Xbrwl11 rwl11_a vss vss vdd vdd rwl11 sky130_fd_sc_hd__buf_2
Xbrwl12 rwl12_a vss vss vdd vdd rwl12 sky130_fd_sc_hd__buf_2
Xbrwl13 rwl13_a vss vss vdd vdd rwl13 sky130_fd_sc_hd__buf_2
Xbrwl14 rwl14_a vss vss vdd vdd rwl14 sky130_fd_sc_hd__buf_2
Xbrwl15 rwl15_a vss vss vdd vdd rwl15 sky130_fd_sc_hd__buf_2

* -------------------------------- analysis --------------------------------
* reltol from the convergence check, doc/convergence.md (ngspice's default,
* within 0.03 mV of 1e-6); the 0.5 ns tran step bounds the time step
.option reltol=1e-3
.tran 0.5n 2475n
.save v(cl) v(rl) v(vdd)

.control
run
let cl_v = vector(33)
let rl_v = vector(33)
let f = 0
while f < 33
  let t_read = f*75n + 72n
  meas tran cl_f find v(cl) at=$&t_read
  meas tran rl_f find v(rl) at=$&t_read
  let cl_v[f] = cl_f
  let rl_v[f] = rl_f
  let f = f + 1
end

* trial c: RL - CL is +half a count against c-1 cells, -half against c
let c = 1
while c < 17
  let below = rl_v[2*c-1] - cl_v[2*c-1]
  let above = rl_v[2*c] - cl_v[2*c]
  let thr_err = 1000*abs(below + above)/2
  echo "thr_err_mv = $&thr_err"
  let c = c + 1
end

* differential step at the gates, V(INP) - V(INN), for counts 1, 8 and 15
* (from counts 0, 7 and 14 at trials 1, 8 and 15), the preamp on both lines
let gate_step = 1000*((cl_v[2] - rl_v[2]) - (cl_v[1] - rl_v[1]))
echo "gate_step_mv = $&gate_step"
let gate_step = 1000*((cl_v[16] - rl_v[16]) - (cl_v[15] - rl_v[15]))
echo "gate_step_mv = $&gate_step"
let gate_step = 1000*((cl_v[30] - rl_v[30]) - (cl_v[29] - rl_v[29]))
echo "gate_step_mv = $&gate_step"

* smallest decision margin, |V(INP) - V(INN)| over every trial's two counts
let gate_margin = 1000*abs(cl_v[1] - rl_v[1])
let f = 2
while f < 33
  let margin = 1000*abs(cl_v[f] - rl_v[f])
  if margin < gate_margin
    let gate_margin = margin
  end
  let f = f + 1
end
echo "gate_margin_mv = $&gate_margin"

* half-unit step alone, frame 0: no cell, code 0
meas tran rl_before find v(rl) at=37n
meas tran vdd_v find v(vdd) at=37n
let dh_step = 1000*(rl_v[0] - rl_before)
let dh_step_err = abs(dh_step + 20*vdd_v/1.8)
echo "dh_step_mv = $&dh_step"
echo "dh_step_err_mv = $&dh_step_err"

let count_step = 1000*(cl_v[32] - cl_v[0])/16
let cl_full = 1000*cl_v[32]
let rl_msb = 1000*rl_v[32]
echo "count_step_mv = $&count_step"
echo "cl_full_mv = $&cl_full"
echo "rl_msb_mv = $&rl_msb"
quit
.endc
