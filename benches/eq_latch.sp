* ---------------------------------------------------------------------------
* eq_latch  equalizer residual, repeats and release residue
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
* pattern: +30 mV, 0, -30 mV, 0, then ten decisions alternating +-2 mV; the
* input steps as EN falls, as the reference DAC does in the column
vpat    pat  0    pwl(0 30m 17.5n 30m 17.6n 0 42.5n 0 42.6n -30m 67.5n -30m 67.6n 0 92.5n 0 92.6n 2m
+                     117.5n 2m 117.6n -2m 142.5n -2m 142.6n 2m 167.5n 2m 167.6n -2m 192.5n -2m 192.6n 2m
+                     217.5n 2m 217.6n -2m 242.5n -2m 242.6n 2m 267.5n 2m 267.6n -2m 292.5n -2m 292.6n 2m
+                     317.5n 2m 317.6n -2m)
vuse    use  0    1
vtest   test 0    0
vkick   kick 0    pulse(1 0 17.5n 100p 100p 1 1)
bdif    dif  0    v = v(use)*v(pat) + (1 - v(use))*(-0.03*v(kick) + v(test))
bsp     sp   0    v = 0.32 + 0.5*v(dif)
bsn     sn   0    v = 0.32 - 0.5*v(dif)
rsp     sp   inp  1k
rsn     sn   inn  1k
clinep  inp  0    414f
clinen  inn  0    414f

* ------------------------------- clock -------------------------------------
ven     ens  0    pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
ren     ens  en   500

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cloadp  lp   0    10f
cloadn  ln   0    20f
cdout   dout 0    5f
cdoutb  doutb 0   5f

* reltol from the convergence check, doc/convergence.md (1e-4 moves the release
* residue 0.066 mV at ff_hot); ngspice ignores .option maxstep, so the 20 ps tran
* step bounds the time step
.option method=gear reltol=1e-5
.control
* residual just before EQ starts to fall, after each rail: 250 ps before EQ's
* 90 % point, since EQB's rise leads EQ and kicks it up first (tens of ps at
* tt); then its difference between the two rails (memory), then repeats
tran 20p 345n
let split = v(lp) - v(ln)
meas tran eq_fall_high when v(eqo)={0.9*vdd} fall=2
meas tran eq_fall_low when v(eqo)={0.9*vdd} fall=4
let eq_end_high = eq_fall_high - 250p
let eq_end_low = eq_fall_low - 250p
meas tran split_high find split at=$&eq_end_high
meas tran split_low find split at=$&eq_end_low
let eq_residual_mv = 1000*abs(split_high)
print eq_residual_mv
let eq_residual_mv = 1000*abs(split_low)
print eq_residual_mv
let eq_memory_mv = 1000*abs(split_high - split_low)
print eq_memory_mv
let previous = -1
let repeats = 0
let n = 0
while n < 10
  let t_sample = (5 + 25*(n + 4) + 12.3)*1e-9
  let k = 0
  while time[k] < t_sample
    let k = k + 1
  end
  let decision = 0
  if v(dout)[k] > v(vdd)[k]/2
    let decision = 1
  end
  if decision = previous
    let repeats = repeats + 1
  end
  let previous = decision
  let n = n + 1
end
print repeats
destroy all

* release residue at zero input, referred by the 1 mV response
alter vuse dc = 0
let loads = vector(6)
let loads[0] = 10f
let loads[1] = 20f
let loads[2] = 20f
let loads[3] = 10f
let loads[4] = 15f
let loads[5] = 15f
let c = 0
while c < 3
  alter cloadp capacitance = loads[2*c]
  alter cloadn capacitance = loads[2*c + 1]
  alter vtest dc = 0
  tran 20p 36n
  let split = v(lp) - v(ln)
  meas tran release when v(eqo)={vdd/2} fall=2
  let t_after = release + 50p
  meas tran zero_split find split at=$&t_after
  let zero_diff = zero_split
  set zero_diff = "$&zero_diff"
  destroy all
  alter vtest dc = 1m
  tran 20p 36n
  let split = v(lp) - v(ln)
  meas tran release when v(eqo)={vdd/2} fall=2
  let t_after = release + 50p
  meas tran one_split find split at=$&t_after
  let release_input_mv = abs($zero_diff/(one_split - $zero_diff))
  print release_input_mv
  destroy all
  let c = c + 1
end
.endc
.end
