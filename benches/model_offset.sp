* model_offset  comparator trip point for the model's V_os (benches/model.py)
* ---------------------------------------------------------------------------
* A block run of the command bench benches/model.py, which fills the @...@
* fields and runs it once a corner as offset.sp in $SIGNOFF_DIR.
*
* The comparator core as configured, alone, with the bias cell and the column's
* loads: DOUT and DOUTB each on a kit buf_1, EN from a kit buf_2 (as
* column/column.sp), each input on a 414 fF line through 1 kohm, common mode
* 0.32 V. The first EN pulse (1 to 13.5 ns) decides a +-100 mV kick, so that
* the second one (26 ns on, 25 ns later as in the column) starts from a known
* previous decision; the kick steps to the searched difference V(INP) - V(INN)
* as EN falls, and the second pulse decides it. A bisection of 4 steps over
* +-6 mV (a bracket of 0.75 mV: the model's decisions have margins of about
* half a count, 18 mV) for each previous
* decision gives its trip point; V_os is their mean:
*   DOUT = V(INP) - V(INN) > V_os.
* A decision is clean only if DOUT sits within 10 % of a rail 10 ns after EN
* rises and the kick was decided as kicked; otherwise the deck prints
* "vos_mv = undecided", and a trip at the edge of the window "saturated",
* which benches/model.py does not read as a number.

* ------------------------------- models, cells ------------------------------
* models and corner ($SIGNOFF_HEADER)
.include @HEADER@
* comparator_core as configured and bias ($SIGNOFF_NETLIST)
.include @NETLIST@
* the kit's logic cells of the loads, written by model.py
.include @CELLS@

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
vcm     cm   0    0.32
vside   side 0    1
vdiff   dif  0    0
vkick   kick 0    pulse(1 0 13.5n 100p 100p 1 1)
bsp     sp   0    v = v(cm) + 0.5*(0.1*v(side)*v(kick) + v(dif))
bsn     sn   0    v = v(cm) - 0.5*(0.1*v(side)*v(kick) + v(dif))
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f

* ------------------------------- clock and core ----------------------------
ven     ens  0    pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
xen     ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xcore   inp inn vbp en lp ln eq dout doutb vdd 0 comparator_core
xsense  dout  0 0 vdd vdd dout_buf  sky130_fd_sc_hd__buf_1
xsenseb doutb 0 0 vdd vdd doutb_buf sky130_fd_sc_hd__buf_1

* reltol as offset_search.sp (doc/convergence.md); tran's step bounds the step.
* KLU gives the same trip points in 15 % less time.
.option method=gear reltol=1e-4 klu

.control
* every vector is made here, before the first run, so that destroying a run's
* plot keeps it (a let after a run would make it in that run's plot)
let rail = -10
let decided = -10
let kicked = -10
let stop = -10
let index = 0
let mid = 0
let low = 0
let high = 0
let k = 0
let trip = 0
let trip_mv = 0
let vos_mv = 0
let span = 6m
let steps = 4
let tstop = 36n
let kick_read = 11n
let failed = 0
let saturated = 0
let sum = 0
let sideval = 1
while sideval > -2
  alter vside dc = sideval
  let low = -span
  let high = span
  let k = 0
  while k < steps
    let mid = (low + high)/2
    alter vdiff dc = mid
    tran 30p $&tstop
    * sentinels: a read that fails keeps them
    let rail = -10
    let decided = -10
    let kicked = -10
    let stop = -10
    let stop = time[length(time) - 1]
    let rail = v(vdd)[length(v(vdd)) - 1]
    let decided = v(dout)[length(v(dout)) - 1]
    let index = floor(mean(time lt kick_read)*length(time) + 0.5)
    let kicked = v(dout)[index]
    destroy all
    if rail <= 0 | stop < tstop*0.9999 | decided < -1 | kicked < -1
      let failed = 1
    end
    if sideval > 0
      if kicked < 0.9*rail
        let failed = 1
      end
    else
      if kicked > 0.1*rail
        let failed = 1
      end
    end
    if decided < 0.9*rail & decided > 0.1*rail
      let failed = 1
    end
    if decided > rail/2
      let high = mid
    else
      let low = mid
    end
    let k = k + 1
  end
  let trip = (low + high)/2
  if abs(trip) > span - 2*(high - low)
    let saturated = 1
  end
  let trip_mv = 1000*trip
  if sideval > 0
    echo "vos_after_high_mv = $&trip_mv"
  else
    echo "vos_after_low_mv = $&trip_mv"
  end
  let sum = sum + trip
  let sideval = sideval - 2
end
let vos_mv = 500*sum
if failed = 1
  echo "vos_mv = undecided"
else
  if saturated = 1
    echo "vos_mv = saturated"
  else
    echo "vos_mv = $&vos_mv"
  end
end
quit
.endc
.end
