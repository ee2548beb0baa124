* ---------------------------------------------------------------------------
* offset_search  comparator trip-point search, loads, inputs, clock
* ---------------------------------------------------------------------------
* The including deck holds the supply vdd, the core (nodes inp inn en lp ln dout)
* and its other loads. A corner run prints offset_abs_mv for each case, the worse
* |trip| of the two previous-decision sides, and offset_mv (CM 0.32 V, loads
* 10/20 fF), the mean of the two sides. A mismatch sample (MC_MM_SWITCH = 1) runs
* that case alone and prints offset_mv only. A side whose trip lies beyond the
* widest window counts as the window's edge, +-64 mV, a lower bound on its
* magnitude: offset_abs_mv then prints 64 and offset_mv the mean with that bound,
* itself a bound towards the saturated side, and a "saturated:" line says so. A
* side whose +-100 mV kick is decided cleanly the other way has its trip beyond
* the kick and counts as the kick, +-100 mV, a bound in the same way. A
* case saturated on both sides in opposite directions has no signed bound and
* prints "saturated"; a run with no clean decision prints "undecided": neither
* reads as a number.

* ------------------------------- inputs ------------------------------------
* The first EN pulse decides a +-100 mV kick, beyond the widest window (+-64 mV),
* so the second one starts from a known previous state. The kick steps to the
* searched difference as EN falls, as the reference DAC does, and the second
* pulse decides that difference.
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

* sample or corner run, read by the search
vsample sample 0  {MC_MM_SWITCH}

* ------------------------------- clock -------------------------------------
ven     ens  0    pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
ren     ens  en   500

* ------------------------------- latch loads -------------------------------
* altered by the search: 10/20 fF, then 20/10 fF
cloadp  lp   0    10f
cloadn  ln   0    20f

* reltol from the convergence check, doc/convergence.md (1e-4 is within 0.09 mV
* of 1e-6); ngspice ignores .option maxstep, so tran's step (tstep, 30 ps) bounds it
.option method=gear reltol=1e-4

* ------------------------------- search ------------------------------------
* Bisection brackets end at 0.125 mV in a corner run (a sixteenth of the 2 mV
* limit) and 0.5 mV in a sample (a tenth of 5 mV). The first side of the first
* case bisects +-16 mV and sets the centre; the others bisect +-2 mV around it
* (+-4 mV in a sample, whose two sides may differ by a few millivolts).
* A pass that ends within two steps of its edge is redone wider: +-16 mV, then
* +-64 mV; a side whose widest pass ends there is saturated, and its trip is
* taken as the widest edge with its sign.
* Each run is read 10 ns after each EN rise: the kick's decision must match the
* kick's sign or be a clean decision of the other sign (a bound, above), and a
* decision is clean only if DOUT is at a rail and the latch
* nodes are split by more than half the supply on the same side (the SR stage
* holds DOUT when the latch does not resolve). An input that lands within
* microvolts of the trip leaves the latch near its metastable point past the
* read: such a step runs once more, a quarter of its bracket away (62 uV at
* the last step of a corner run), and counts in `retries`; a second unresolved
* run, or a kick that does not resolve, is undecided.
.control
let narrow = 2m
let wide = 16m
let widest = 64m
* the kick's amplitude, 0.1*v(side)*v(kick) in the sources above
let kick_level = 100m
let beyond_kick = 0
let tstep = 30p
let tstop = 36n
let kick_read = 11n
let cms = vector(3)
let cms[0] = 0.32
let cms[1] = 0.02
let cms[2] = 0.62
let centre = 0
let offset_mv = 0
let mean_state = 0
let broken = 0
* read after each run; made here so that destroying the run keeps them
let sample_run = -10
let decided = -10
let split = -10
let kicked = -10
let kick_split = -10
let rail = -10
let stop = -10
let index = 0
let retries = 0
let unresolved = 0
let again = 0
let dmid = 0

* sample or corner: one operating point reads the switch
op
let sample_run = v(sample)
destroy all
let ncm = 3
let norders = 2
let steps_first = 8
let steps_narrow = 5
let steps_wide = 8
let steps_widest = 10
if sample_run > 0.5
  let ncm = 1
  let norders = 1
  let narrow = 4m
  let steps_first = 6
  let steps_narrow = 4
  let steps_wide = 6
  let steps_widest = 8
else
  if sample_run < -0.5
    let broken = 1
  end
end

let ic = 0
while ic < ncm
  alter vcm dc = cms[ic]
  let order = 0
  while order < norders
    if order = 0
      alter cloadp capacitance = 10f
      alter cloadn capacitance = 20f
    else
      alter cloadp capacitance = 20f
      alter cloadn capacitance = 10f
    end
    let worst = 0
    let sum = 0
    * 0 found, 1 saturated, 2 undecided
    let case_state = 0
    let saturated_high = 0
    let saturated_low = 0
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
      let steps = steps_narrow
      if first = 1
        let level = 1
        let base = 0
        let span = wide
        let steps = steps_first
      end
      let side_saturated = 0
      let beyond_kick = 0
      let searching = 1
      while searching = 1
        let low = base - span
        let high = base + span
        let k = 0
        while k < steps
          let mid = (low + high)/2
          * the input of this step; moved once by a quarter of the bracket
          * when the searched decision has not resolved by the read
          let dmid = mid
          let again = 1
          while again = 1
            let again = 0
            if broken = 0 & case_state < 2 & beyond_kick = 0
              alter vdiff dc = dmid
              tran $&tstep $&tstop
              * sentinels: a read that fails keeps them
              let decided = -10
              let split = -10
              let kicked = -10
              let kick_split = -10
              let rail = -10
              let stop = -10
              let stop = time[length(time) - 1]
              let rail = v(vdd)[length(v(vdd)) - 1]
              let decided = v(dout)[length(v(dout)) - 1]
              let split = v(lp)[length(v(lp)) - 1] - v(ln)[length(v(ln)) - 1]
              let index = floor(mean(time lt kick_read)*length(time) + 0.5)
              let kicked = v(dout)[index]
              let kick_split = v(lp)[index] - v(ln)[index]
              destroy all
              if rail <= 0 | stop < tstop*0.9999 | decided < -1 | kicked < -1 | split < -5 | kick_split < -5
                let broken = 1
              end
              * the kick: DOUT at the kick's rail, latch split the same way; a
              * kick decided cleanly the other way puts the trip beyond the kick
              if sideval > 0
                if kicked < 0.9*rail | kick_split < rail/2
                  let case_state = 2
                  if kicked < 0.1*rail & kick_split < -rail/2
                    let case_state = 0
                    let beyond_kick = 1
                  end
                end
              else
                if kicked > 0.1*rail | kick_split > -rail/2
                  let case_state = 2
                  if kicked > 0.9*rail & kick_split > rail/2
                    let case_state = 0
                    let beyond_kick = 1
                  end
                end
              end
              * the searched decision: clean, or not resolved by the read
              let unresolved = 0
              if decided > 0.9*rail
                if split < rail/2
                  let unresolved = 1
                end
              else
                if decided < 0.1*rail
                  if split > -rail/2
                    let unresolved = 1
                  end
                else
                  let unresolved = 1
                end
              end
              * An input within microvolts of the trip leaves the latch near its
              * metastable point past the read: that step is run once more a
              * quarter of the bracket away; unresolved twice is undecided.
              if unresolved = 1 & case_state < 2 & broken = 0 & beyond_kick = 0
                if dmid = mid
                  let dmid = mid + (high - low)/4
                  let again = 1
                  let retries = retries + 1
                else
                  let case_state = 2
                end
              end
            end
          end
          if decided > rail/2
            let high = dmid
          else
            let low = dmid
          end
          let k = k + 1
        end
        let trip = (low + high)/2
        let searching = 0
        if abs(trip - base) > span - 2*(high - low) & case_state < 2 & beyond_kick = 0
          if level = 2
            let side_saturated = 1
          else
            let searching = 1
            let level = level + 1
            let base = 0
            if level = 1
              let span = wide
              let steps = steps_wide
            else
              let span = widest
              let steps = steps_widest
            end
          end
        end
      end
      * beyond the widest window: its edge, a lower bound on |trip|; beyond
      * the kick: the kick, a larger one, on the kick's side
      if side_saturated = 1 | beyond_kick = 1
        if case_state = 0
          let case_state = 1
        end
        if beyond_kick = 1
          let trip = kick_level*sideval
        else
          if trip > 0
            let trip = widest
          else
            let trip = -widest
          end
        end
        if trip > 0
          let saturated_high = 1
        else
          let saturated_low = 1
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
    if sample_run < 0.5
      if broken = 1 | case_state = 2
        echo offset_abs_mv = undecided
      else
        if case_state = 1
          echo "saturated: a trip beyond the widest window, offset_abs_mv below is a lower bound"
        end
        print offset_abs_mv
      end
    end
    if ic = 0 & order = 0
      let offset_mv = sum*500
      let mean_state = case_state
      if saturated_high = 1 & saturated_low = 1
        let mean_state = 3
      end
    end
    let order = order + 1
  end
  let ic = ic + 1
end
* steps run a second time because the first run had not resolved by the read
print retries
if broken = 1 | mean_state = 2
  echo offset_mv = undecided
else
  if mean_state = 3
    echo offset_mv = saturated
  else
    if mean_state = 1
      echo "saturated: a trip beyond the widest window, offset_mv below is a bound towards it"
    end
    print offset_mv
  end
end
.endc
