* ---------------------------------------------------------------------------
* offset_search  comparator trip-point search, loads, inputs, clock
* ---------------------------------------------------------------------------
* The including deck holds the supply vdd, the core (nodes inp inn en lp ln dout)
* and its other loads. Each case prints offset_abs_mv, the worse |trip| of the two
* previous-decision sides; offset_mv (CM 0.32 V, loads 10/20 fF) is the mean of the
* two sides. A trip found at the edge of the widest window prints "saturated", and
* a run with no clean decision prints "undecided": neither reads as a number.

* ------------------------------- inputs ------------------------------------
* The first EN pulse decides a +-30 mV kick, so the second one starts from a known
* previous state; the second decides the searched difference.
vcm     cm   0    0.32
vside   side 0    1
vdiff   dif  0    0
vkick   kick 0    pulse(1 0 16n 100p 100p 1 1)
bsp     sp   0    v = v(cm) + 0.5*(0.03*v(side)*v(kick) + v(dif))
bsn     sn   0    v = v(cm) - 0.5*(0.03*v(side)*v(kick) + v(dif))
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f

* ------------------------------- clock -------------------------------------
ven     ens  0    pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
ren     ens  en   500

* ------------------------------- latch loads -------------------------------
* altered by the search: 10/20 fF, then 20/10 fF
cloadp  lp   0    10f
cloadn  ln   0    20f

.option method=gear maxstep=100p

* ------------------------------- search ------------------------------------
* Windows: the first case (CM 0.32 V, loads 10/20, from above) bisects +-16 mV in
* 7 steps and sets the centre; the others bisect +-2 mV around it in 4 steps. A pass
* that ends within two steps of its edge is redone wider: +-16 mV in 8 steps, then
* +-64 mV in 10 steps; the widest one ending there is saturated.
.control
let narrow = 2m
let wide = 16m
let widest = 64m
let tstop = 36n
let cms = vector(3)
let cms[0] = 0.32
let cms[1] = 0.02
let cms[2] = 0.62
let centre = 0
let offset_mv = 0
let mean_bad = 0
let broken = 0
* read after each run; made here so that destroying the run keeps them
let decided = -1
let rail = -1
let stop = -1
let ic = 0
while ic < 3
  alter vcm dc = cms[ic]
  let order = 0
  while order < 2
    if order = 0
      alter cloadp capacitance = 10f
      alter cloadn capacitance = 20f
    else
      alter cloadp capacitance = 20f
      alter cloadn capacitance = 10f
    end
    let worst = 0
    let sum = 0
    let case_bad = 0
    let sideval = 1
    while sideval > -2
      alter vside dc = sideval
      let first = 0
      if ic = 0 & order = 0 & sideval = 1
        let first = 1
      end
      * level 0 narrow, 1 wide, 2 widest
      let level = 0
      let base = centre
      let span = narrow
      let steps = 4
      if first = 1
        let level = 1
        let base = 0
        let span = wide
        let steps = 7
      end
      let searching = 1
      while searching = 1
        let low = base - span
        let high = base + span
        let k = 0
        while k < steps
          let mid = (low + high)/2
          if broken = 0
            alter vdiff dc = mid
            tran 30p $&tstop
            * sentinels: a read that fails keeps them
            let decided = -1
            let rail = -1
            let stop = -1
            let decided = v(dout)[length(v(dout)) - 1]
            let rail = v(vdd)[length(v(vdd)) - 1]
            let stop = time[length(time) - 1]
            destroy all
            if rail <= 0 | stop < tstop*0.9999
              let broken = 1
            end
            if decided < 0.1*rail | decided > 0.9*rail
              if decided < 0
                let broken = 1
              end
            else
              let broken = 1
            end
          end
          if decided > rail/2
            let high = mid
          else
            let low = mid
          end
          let k = k + 1
        end
        let trip = (low + high)/2
        let searching = 0
        if abs(trip - base) > span - 2*(high - low)
          if level = 2
            let case_bad = 1
          else
            let searching = 1
            let level = level + 1
            let base = 0
            if level = 1
              let span = wide
              let steps = 8
            else
              let span = widest
              let steps = 10
            end
          end
        end
      end
      if first = 1
        let centre = trip
      end
      let sum = sum + trip
      if abs(trip) > worst
        let worst = abs(trip)
      end
      let sideval = sideval - 2
    end
    let offset_abs_mv = worst*1000
    if broken = 1
      echo offset_abs_mv = undecided
    else
      if case_bad = 1
        echo offset_abs_mv = saturated
      else
        print offset_abs_mv
      end
    end
    if ic = 0 & order = 0
      let offset_mv = sum*500
      let mean_bad = case_bad
    end
    let order = order + 1
  end
  let ic = ic + 1
end
if broken = 1
  echo offset_mv = undecided
else
  if mean_bad = 1
    echo offset_mv = saturated
  else
    print offset_mv
  end
end
.endc
