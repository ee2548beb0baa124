* ---------------------------------------------------------------------------
* resolve  1 mV overdrive, EQ release and EN to DOUT
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vrun    run  0    {vdd}
iibias  ib   0    2.5u
ribias  ib   0    10meg
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- inputs ------------------------------------
* Each decision follows one of the opposite sign: -30 mV, then +1 mV, then -1 mV.
vdiff   dif  0    pwl(0 -30m 17.5n -30m 17.6n 1m 42.5n 1m 42.6n -1m)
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

.option method=gear maxstep=20p
.control
tran 10p 68n
meas tran release_rise when v(eqo)={vdd/2} fall=2
meas tran dout_high when v(dout)={0.9*vdd} rise=1 from=30n
meas tran release_fall when v(eqo)={vdd/2} fall=3
meas tran dout_low when v(dout)={0.1*vdd} fall=1 from=55n
let t_resolve_ns = 1e9*(dout_high - release_rise)
print t_resolve_ns
let t_resolve_ns = 1e9*(dout_low - release_fall)
print t_resolve_ns
* the whole frame: EN rising at 50 % to DOUT at 90 % (+1 mV) and 10 % (-1 mV)
meas tran en_rise_high when v(en)={vdd/2} rise=2
meas tran en_rise_low when v(en)={vdd/2} rise=3
let t_en_dout_ns = 1e9*(dout_high - en_rise_high)
print t_en_dout_ns
let t_en_dout_ns = 1e9*(dout_low - en_rise_low)
print t_en_dout_ns
.endc
.end
