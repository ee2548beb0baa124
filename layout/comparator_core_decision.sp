* ---------------------------------------------------------------------------
* comparator_core_decision  drawn core alone: alternating 2 mV decisions
* ---------------------------------------------------------------------------
* The extracted core with a replica of the bias diode, so that no other cell
* is needed: eight decisions alternating +2 and -2 mV at 0.32 V common mode,
* DOUT read 10 ns after EN rises (the frame budget). A wiring imbalance of
* the drawn core shows as a wrong decision here.

* ------------------------------- supplies ----------------------------------
vdd     vdd  0    {vdd}
* replica of the bias cell's diode: 2.5 uA, 1:4 to the four tail devices
ibias   vbp  0    2.5u
xdiode  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------- inputs ------------------------------------
* +2 mV first; the sign changes as EN falls (17.5 ns, then every 25 ns).
vdiff   dif  0    pwl(0 2m 17.5n 2m 17.6n -2m 42.5n -2m 42.6n 2m 67.5n 2m 67.6n -2m
+                     92.5n -2m 92.6n 2m 117.5n 2m 117.6n -2m 142.5n -2m 142.6n 2m
+                     167.5n 2m 167.6n -2m)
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
cdout   dout 0    5f
cdoutb  doutb 0   5f

.option method=gear maxstep=20p
.control
tran 10p 200n
* DOUT 10 ns after each EN rise; even decisions are +2 mV (DOUT high)
meas tran dout0 find v(dout) at=15.05n
meas tran dout1 find v(dout) at=40.05n
meas tran dout2 find v(dout) at=65.05n
meas tran dout3 find v(dout) at=90.05n
meas tran dout4 find v(dout) at=115.05n
meas tran dout5 find v(dout) at=140.05n
meas tran dout6 find v(dout) at=165.05n
meas tran dout7 find v(dout) at=190.05n
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let wrong_decisions = (dout0 lt high) + (dout1 gt low) + (dout2 lt high) + (dout3 gt low)
+ + (dout4 lt high) + (dout5 gt low) + (dout6 lt high) + (dout7 gt low)
print wrong_decisions
.endc
.end
