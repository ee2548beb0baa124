* ---------------------------------------------------------------------------
* cell_write  write 1, 0, 1 into a loaded cell and read it back
* ---------------------------------------------------------------------------
* Cell 5 of the full array; even cells hold 0, odd cells 1, cell 5 starts at 0.
* Writes launch the bit lines at a rising edge and pulse WWL5 for 10 ns in
* the low half; each write is read back through RWL5 and the column line.

.include $ROOT/column/cim_array.sp

* ---------------------------------- supply ----------------------------------
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ---------------------------------- array ----------------------------------
Xarray 0 0 0 0 0 wwl5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ wbl wblb rstc cl vdd vss cim_array

* comparator input: the core with its latch off (EN low), preamp biased
Xcomp  cl vss vbp vss lp ln eq dout doutb vdd vss comparator_core
Xbias  ibias vdd vbp vdd vss bias
Ibias  ibias 0 2.5u
Rbias  ibias 0 10meg

* ------------------------------ initial weights ------------------------------
.ic v(xarray.xcell0.q)=0 v(xarray.xcell1.qb)=0 v(xarray.xcell2.q)=0
+ v(xarray.xcell3.qb)=0 v(xarray.xcell4.q)=0 v(xarray.xcell5.q)=0
+ v(xarray.xcell6.q)=0 v(xarray.xcell7.qb)=0 v(xarray.xcell8.q)=0
+ v(xarray.xcell9.qb)=0 v(xarray.xcell10.q)=0 v(xarray.xcell11.qb)=0
+ v(xarray.xcell12.q)=0 v(xarray.xcell13.qb)=0 v(xarray.xcell14.q)=0
+ v(xarray.xcell15.qb)=0

* --------------------------------- stimuli ---------------------------------
* 40 MHz frame: bit lines at 25, 100, 175 ns; WWL5 from 38.5 ns, RWL5 from
* 63.5 ns, RSTC low 12.5 ns ahead of each read
.param tr=100p rs=100
Vwbl   wbl_s  0 PWL(0 0 25n 0 25.1n {vdd} 100n {vdd} 100.1n 0 175n 0 175.1n {vdd})
Vwblb  wblb_s 0 PWL(0 {vdd} 25n {vdd} 25.1n 0 100n 0 100.1n {vdd} 175n {vdd} 175.1n 0)
Vwwl   wwl_s  0 PULSE(0 {vdd} 38.5n {tr} {tr} 9.9n 75n)
Vrwl   rwl_s  0 PULSE(0 {vdd} 63.5n {tr} {tr} 24.9n 75n)
Vrstc  rstc_s 0 PULSE({vdd} 0 51n {tr} {tr} 38.9n 75n)
Rwbl   wbl_s  wbl_a  {rs}
Rwblb  wblb_s wblb_a {rs}
Rwwl   wwl_s  wwl_a  {rs}
Rrwl   rwl_s  rwl_a  {rs}
Rrstc  rstc_s rstc_a {rs}
Xbwbl  wbl_a  vss vss vdd vdd wbl  sky130_fd_sc_hd__buf_2
Xbwblb wblb_a vss vss vdd vdd wblb sky130_fd_sc_hd__buf_2
Xbwwl  wwl_a  vss vss vdd vdd wwl5 sky130_fd_sc_hd__buf_2
Xbrwl  rwl_a  vss vss vdd vdd rwl5 sky130_fd_sc_hd__buf_2
Xbrstc rstc_a vss vss vdd vdd rstc sky130_fd_sc_hd__buf_2

* -------------------------------- analysis --------------------------------
.tran 0.1n 250n
.save v(cl) v(vdd) v(xarray.xcell5.b)
.save v(xarray.xcell0.q) v(xarray.xcell1.q) v(xarray.xcell2.q) v(xarray.xcell3.q)
+ v(xarray.xcell4.q) v(xarray.xcell5.q) v(xarray.xcell6.q) v(xarray.xcell7.q)
+ v(xarray.xcell8.q) v(xarray.xcell9.q) v(xarray.xcell10.q) v(xarray.xcell11.q)
+ v(xarray.xcell12.q) v(xarray.xcell13.q) v(xarray.xcell14.q) v(xarray.xcell15.q)

.control
run
meas tran vdd_v find v(vdd) at=10n
let high = 0.9*vdd_v
let low = 0.1*vdd_v
let fails = 0
let plate_high = vdd_v
let plate_low = 0

* write, then read back: 1, 0, 1
let wanted = vector(3)
let wanted[0] = 1
let wanted[1] = 0
let wanted[2] = 1
let n = 0
while n < 3
  let t_write = n*75n + 50n
  let t_before = n*75n + 62n
  let t_read = n*75n + 85n
  meas tran q_after find v(xarray.xcell5.q) at=$&t_write
  meas tran plate find v(xarray.xcell5.b) at=$&t_read
  meas tran cl_before find v(cl) at=$&t_before
  meas tran cl_read find v(cl) at=$&t_read
  let cl_step = 1000*(cl_read - cl_before)
  echo "cl_step_mv = $&cl_step"
  if wanted[n] = 1
    if q_after < high
      let fails = fails + 1
    end
    if plate < high
      let fails = fails + 1
    end
    if plate < plate_high
      let plate_high = plate
    end
  else
    if q_after > low
      let fails = fails + 1
    end
    if plate > low
      let fails = fails + 1
    end
    let plate_low = plate
  end
  let n = n + 1
end

* the other cells keep their weights
meas tran q_end find v(xarray.xcell0.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell1.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell2.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell3.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell4.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell6.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell7.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell8.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell9.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell10.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell11.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell12.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell13.q) at=249n
if q_end < high
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell14.q) at=249n
if q_end > low
  let fails = fails + 1
end
meas tran q_end find v(xarray.xcell15.q) at=249n
if q_end < high
  let fails = fails + 1
end

echo "write_fails = $&fails"
echo "plate_high_v = $&plate_high"
echo "plate_low_v = $&plate_low"
quit
.endc
