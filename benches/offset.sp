* ---------------------------------------------------------------------------
* offset  comparator trip point, 2:1 latch loads, three common modes
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
* The first EN pulse decides a +-30 mV kick, so the second one starts from a known
* previous state; the second decides the searched difference. The first search
* (CM 0.32 V, loads 10/20 fF, from above) bisects +-16 mV; the others bisect
* +-2 mV around it and fall back to the wide window when they end at an edge.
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

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f
cdout   dout 0    5f
cdoutb  doutb 0   5f

.option method=gear maxstep=100p
.control
let wide = 16m
let narrow = 2m
let cms = vector(3)
let cms[0] = 0.32
let cms[1] = 0.02
let cms[2] = 0.62
let centre = 0
let offset_mv = 0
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
    let sideval = 1
    while sideval > -2
      alter vside dc = sideval
      let first = 0
      if ic = 0
        if order = 0
          if sideval = 1
            let first = 1
          end
        end
      end
      let span = narrow
      let steps = 4
      if first = 1
        let span = wide
        let steps = 7
      end
      let pass = 0
      if first = 1
        let pass = 1
      end
      let base = centre
      while pass < 2
        let low = base - span
        let high = base + span
        let k = 0
        while k < steps
          let mid = (low + high)/2
          alter vdiff dc = mid
          tran 30p 36n
          let decided = v(dout)[length(v(dout)) - 1]
          if decided > v(vdd)[0]/2
            let high = mid
          else
            let low = mid
          end
          destroy tran1
          let k = k + 1
        end
        let trip = (low + high)/2
        let pass = pass + 1
        if first = 0
          if pass = 1
            if abs(trip - base) > span - 2*(high - low)
              let span = wide
              let steps = 8
              let base = 0
            else
              let pass = 2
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
    print offset_abs_mv
    if ic = 0
      if order = 0
        let offset_mv = sum*500
      end
    end
    let order = order + 1
  end
  let ic = ic + 1
end
print offset_mv
.endc
.end
