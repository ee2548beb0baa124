* ---------------------------------------------------------------------------
* settle  reference and column line settling after phi1
* ---------------------------------------------------------------------------
* Two equal frames of 100 ns: reset, then all sixteen cells active and code
* 10000 with DH falling, the largest steps on CL and RL. Figures from frame 1.

.include $ROOT/column/cim_array.sp

* ---------------------------------- supply ----------------------------------
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ------------------------------- array and DAC -------------------------------
Xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vss vss rstc cl vdd vss cim_array
Xdac vss vss vss vss d4 dh rstc rl vdd vss ref_dac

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
* phi1 falling edge at 38.5 ns
.param tr=100p rs=100
Vrstc  rstc_s 0 PULSE(0 {vdd} 1n    {tr} {tr} 24.9n 100n)
Vwin   win_s  0 PULSE(0 {vdd} 38.5n {tr} {tr} 62.4n 100n)
Vdh    dh_s   0 PULSE({vdd} 0 38.5n {tr} {tr} 62.4n 100n)
Rrstc  rstc_s rstc_a {rs}
Rwin   win_s  win_a  {rs}
Rdh    dh_s   dh_a   {rs}
Xbrstc rstc_a vss vss vdd vdd rstc sky130_fd_sc_hd__buf_2
Xbdh   dh_a   vss vss vdd vdd dh   sky130_fd_sc_hd__buf_2
Xbd4   win_a  vss vss vdd vdd d4   sky130_fd_sc_hd__buf_2

Xbrwl0  win_a vss vss vdd vdd rwl0  sky130_fd_sc_hd__buf_2
Xbrwl1  win_a vss vss vdd vdd rwl1  sky130_fd_sc_hd__buf_2
Xbrwl2  win_a vss vss vdd vdd rwl2  sky130_fd_sc_hd__buf_2
Xbrwl3  win_a vss vss vdd vdd rwl3  sky130_fd_sc_hd__buf_2
Xbrwl4  win_a vss vss vdd vdd rwl4  sky130_fd_sc_hd__buf_2
Xbrwl5  win_a vss vss vdd vdd rwl5  sky130_fd_sc_hd__buf_2
Xbrwl6  win_a vss vss vdd vdd rwl6  sky130_fd_sc_hd__buf_2
Xbrwl7  win_a vss vss vdd vdd rwl7  sky130_fd_sc_hd__buf_2
Xbrwl8  win_a vss vss vdd vdd rwl8  sky130_fd_sc_hd__buf_2
Xbrwl9  win_a vss vss vdd vdd rwl9  sky130_fd_sc_hd__buf_2
Xbrwl10 win_a vss vss vdd vdd rwl10 sky130_fd_sc_hd__buf_2
Xbrwl11 win_a vss vss vdd vdd rwl11 sky130_fd_sc_hd__buf_2
Xbrwl12 win_a vss vss vdd vdd rwl12 sky130_fd_sc_hd__buf_2
Xbrwl13 win_a vss vss vdd vdd rwl13 sky130_fd_sc_hd__buf_2
Xbrwl14 win_a vss vss vdd vdd rwl14 sky130_fd_sc_hd__buf_2
Xbrwl15 win_a vss vss vdd vdd rwl15 sky130_fd_sc_hd__buf_2

* -------------------------------- analysis --------------------------------
.tran 0.1n 200n
.save v(cl) v(rl)

.control
run
let t_edge = 138.55n
let t_rl = t_edge + 10n
let t_cl = t_edge + 25n
meas tran rl_final find v(rl) at=195n
meas tran cl_final find v(cl) at=195n
meas tran rl_10ns find v(rl) at=$&t_rl
meas tran cl_phi2 find v(cl) at=$&t_cl
let rl_settle = 1000*abs(rl_10ns - rl_final)
let cl_settle = 1000*abs(cl_phi2 - cl_final)
echo "rl_settle_mv = $&rl_settle"
echo "cl_settle_mv = $&cl_settle"

* time into 0.2 mV of the final level, from below
let rl_band = rl_final - 0.2m
let cl_band = cl_final - 0.2m
meas tran rl_in when v(rl)=$&rl_band cross=last
meas tran cl_in when v(cl)=$&cl_band cross=last
let rl_settle_t = (rl_in - t_edge)/1n
let cl_settle_t = (cl_in - t_edge)/1n
echo "rl_settle_ns = $&rl_settle_t"
echo "cl_settle_ns = $&cl_settle_t"
quit
.endc
