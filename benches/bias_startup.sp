* ---------------------------------------------------------------------------
* bias_startup  preamp tail settling after RUN rises
* ---------------------------------------------------------------------------

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
vruns   runs 0    pulse(0 {vdd} 20n 100p 100p 1 1)
rrun    runs run  1k
iibias  ib   0    2.5u
ribias  ib   0    10meg
* IBIAS wire estimate
cibias  ib   0    0.4p
xbias   ib run vbp vdd 0 bias

* ------------------------------- core, cell by cell ------------------------
* as in comparator_core, both gain stages and the latch; the stages' supply
* runs through an ammeter, since their tails are all that it feeds
vcm     inp  0    0.32
rshort  inp  inn  1
ven     en   0    0
vtail   vdd  vddpre 0
xpre    inp inn vbp pr op on vddpre 0 preamp
xpre2   op on vbp pr op2 on2 vddpre 0 preamp2
xpulse  en eqo eqb enb pr vdd 0 eq_pulse
xlat    op2 on2 en enb eqo eqb lp ln vdd 0 eq_latch
xsr     lp ln en dout doutb vdd 0 sr_stage
cloadp  lp   0    10f
cloadn  ln   0    20f

.option method=gear
.control
save v(vdd) v(run) v(vbp) i(vtail)
tran 100p 520n
let itail = abs(i(vtail))
let final = itail[length(itail) - 1]
meas tran run_rise when v(run)={vdd/2} rise=1
let settle_high = 0
let settle_low = 0
meas tran settle_high when itail={1.01*final} cross=last
meas tran settle_low when itail={0.99*final} cross=last
let settled = settle_high
if settle_low > settle_high
  let settled = settle_low
end
let t_bias_ns = 1e9*(settled - run_rise)
let tail_ua = final*1e6
print tail_ua
print t_bias_ns
.endc
.end
