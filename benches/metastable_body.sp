* ---------------------------------------------------------------------------
* metastable_body  trajectories and load-ratio offset of one latch
* ---------------------------------------------------------------------------
* The including deck holds the latch and its pulse generator (xpulse, xlat) and
* .param start_at_eq: 1 when a decision starts as EQ releases LP and LN, 0 when
* it starts as EN rises out of the rail precharge.
*
* (a) Trajectories. EN is held high and OP = ON, so the latch regenerates from
* wherever LP and LN start. Each run forces LP and LN to a start point through
* two switches during the operating point and opens them 1 ps into the run,
* and writes LP and LN against time (header "time v(lp) v(ln)") to
* metastable_traj.txt in the run's folder, one block a run, for
* tools/metastable.py. Start points: columns of LP; in each column a coarse
* grid of LN over the supply, then a bisection between the two grid points
* whose runs ended at opposite rails. Latch loads 10/20 fF (2:1).
*
* (b) Offset against the load ratio. EN pulses once from low (LP and LN
* precharged, and equalized in eq_latch); a bisection on the ideal
* differential input OP - ON finds the trip, the difference at which the
* decision turns, read 10 ns after EN rises. The range is the bench's
* +-MAXDIF; a trip beyond it is printed as a bound ("above" or "below"), a run
* with no clean decision as "undecided". The start point is read at zero input:
* 250 ps before EQ falls through 90 % (start_at_eq = 1, as benches/eq_latch.sp
* reads the equalized point), else as EN rises through half the supply.
*
* Printed lines, read by tools/metastable.py:
*   metastable_cm_v = V                         common mode of OP and ON
*   metastable_start CP CN LP LN                start point at zero input, fF, V
*   metastable_offset CP CN STATE VALUE         STATE found (VALUE = trip, mV),
*                                               above/below (VALUE = bound, mV),
*                                               undecided (VALUE = 0)

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- injection inputs --------------------------
* The common mode of OP and ON is preamp2's output at equal inputs (CM
* 0.32 V, as the offset bench's centre case), from the two stages with
* preamp2 unloaded, read by one operating point; OP and ON themselves are
* ideal sources.
vcmi    cmi  0    0.32
xpre    cmi cmi vbp 0 opa ona vdd 0 preamp
xpre2   opa ona vbp 0 opc onc vdd 0 preamp2
vcm     cm   0    0.5
vdif    dif  0    0
bop     op   0    v = v(cm) + 0.5*v(dif)
bon     on   0    v = v(cm) - 0.5*v(dif)
vsk     sk   0    {start_at_eq}

* ------------------------------- clock -------------------------------------
* held high for the trajectories, one rising edge at 1 ns for the offset
vhold   hold 0    1
vens    ens  0    pulse(0 {vdd} 1n 100p 100p 1 2)
ben     enx  0    v = v(hold)*{vdd} + (1 - v(hold))*v(ens)
ren     enx  en   500

* ------------------------------- forced start ------------------------------
* the switches hold LP and LN at fp and fn through the operating point and
* open 1 ps into the run; off, 1e12 ohm, they load nothing
vforce  force 0   1
vrel    rel  0    pulse(1 0 1p 0.1p 0.1p 1 2)
bctl    ctl  0    v = v(force)*v(rel)
.model  swforce sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
vfp     fp   0    0.9
vfn     fn   0    0.9
sfp     lp   fp   ctl 0 swforce
sfn     ln   fn   ctl 0 swforce

* ------------------------------- latch loads -------------------------------
cloadp  lp   0    10f
cloadn  ln   0    20f

.option method=gear reltol=1e-5
.save v(lp) v(ln) v(en) v(eqo) v(opc) v(sk) v(vdd)

.control
set wr_vecnames
set wr_singlescale
set appendwrite
let tstep = 10p
let t_traj = 8n
let t_read = 11n
let maxdif = 0.2
let first_lp = 0.2
let step_lp = 0.1
let ncols = 17
let step_ln = 0.1
let nrows = 19
let nbisect = 8
let nsearch = 13
* made here so that destroying a run keeps them
let fin = 0
let cm = 0
let eq_start = 0
let rail = 0
let decision = 0
let clean = 0
let split = 0
let lps = 0
let lns = 0

* ---- common mode of OP and ON, and the kind of start
op
let cm = v(opc)
let eq_start = v(sk)
let rail = v(vdd)
destroy all
alter vcm dc = cm
echo "metastable_cm_v = $&cm"

* ---- (a) trajectories at 10/20 fF, EN high, OP = ON
alter vhold dc = 1
alter vforce dc = 1
alter vdif dc = 0
alter cloadp capacitance = 10f
alter cloadn capacitance = 20f
let i = 0
while i < ncols
  let lp0 = first_lp + i*step_lp
  alter vfp dc = lp0
  * coarse grid; low and high bracket the first turn of the decision
  let low = -1
  let high = -1
  let last = -1
  let j = 0
  while j < nrows
    let ln0 = j*step_ln
    alter vfn dc = ln0
    tran $&tstep $&t_traj
    let fin = v(lp)[length(v(lp)) - 1] - v(ln)[length(v(ln)) - 1]
    linearize v(lp) v(ln)
    wrdata metastable_traj.txt v(lp) v(ln)
    destroy all
    let now = 0
    if fin > 0
      let now = 1
    end
    if last > -1 & now <> last & low < 0
      let low = ln0 - step_ln
      let high = ln0
      let low_side = last
    end
    let last = now
    let j = j + 1
  end
  * bisection between the two grid points, both sides written
  if low > -1
    let k = 0
    while k < nbisect
      let ln0 = (low + high)/2
      alter vfn dc = ln0
      tran $&tstep $&t_traj
      let fin = v(lp)[length(v(lp)) - 1] - v(ln)[length(v(ln)) - 1]
      linearize v(lp) v(ln)
      wrdata metastable_traj.txt v(lp) v(ln)
      destroy all
      let now = 0
      if fin > 0
        let now = 1
      end
      if now = low_side
        let low = ln0
      else
        let high = ln0
      end
      let k = k + 1
    end
  end
  let i = i + 1
end

* ---- (b) offset against the load ratio, one EN edge from the precharge
alter vhold dc = 0
alter vforce dc = 0
let cps = vector(5)
let cns = vector(5)
let cps[0] = 10e-15
let cns[0] = 10e-15
let cps[1] = 10e-15
let cns[1] = 20e-15
let cps[2] = 20e-15
let cns[2] = 10e-15
let cps[3] = 10e-15
let cns[3] = 30e-15
let cps[4] = 30e-15
let cns[4] = 10e-15
let c = 0
while c < 5
  alter cloadp capacitance = cps[c]
  alter cloadn capacitance = cns[c]
  let cpf = cps[c]*1e15
  let cnf = cns[c]*1e15
  * start point at zero input
  alter vdif dc = 0
  tran $&tstep $&t_read
  let t_start = 0
  if eq_start > 0.5
    let level = 0.9*rail
    meas tran t_eqfall when v(eqo)=$&level fall=1
    let t_start = t_eqfall - 250p
  else
    let level = 0.5*rail
    meas tran t_enrise when v(en)=$&level rise=1
    let t_start = t_enrise
  end
  meas tran lp_start find v(lp) at=$&t_start
  meas tran ln_start find v(ln) at=$&t_start
  let lps = lp_start
  let lns = ln_start
  destroy all
  echo "metastable_start $&cpf $&cnf $&lps $&lns"
  * the decision at each end of the range, then the bisection
  let state = 0
  let low = -maxdif
  let high = maxdif
  let k = -2
  while k < nsearch
    if k = -2
      let mid = high
    else
      if k = -1
        let mid = low
      else
        let mid = (low + high)/2
      end
    end
    alter vdif dc = mid
    tran $&tstep $&t_read
    let split = -10
    let split = v(lp)[length(v(lp)) - 1] - v(ln)[length(v(ln)) - 1]
    destroy all
    if abs(split) < rail/2
      let state = 3
    end
    let decision = 0
    if split > 0
      let decision = 1
    end
    if k = -2 & decision = 0 & state = 0
      let state = 1
    end
    if k = -1 & decision = 1 & state = 0
      let state = 2
    end
    if state > 0
      let k = nsearch
    else
      if k > -1
        if decision = 1
          let high = mid
        else
          let low = mid
        end
      end
      let k = k + 1
    end
  end
  let bound_mv = maxdif*1000
  let trip_mv = 500*(low + high)
  if state = 0
    echo "metastable_offset $&cpf $&cnf found $&trip_mv"
  end
  if state = 1
    echo "metastable_offset $&cpf $&cnf above $&bound_mv"
  end
  if state = 2
    let bound_mv = -bound_mv
    echo "metastable_offset $&cpf $&cnf below $&bound_mv"
  end
  if state = 3
    echo "metastable_offset $&cpf $&cnf undecided 0"
  end
  let c = c + 1
end
.endc
