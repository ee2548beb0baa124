* ---------------------------------------------------------------------------
* comparator_stand_in  behavioural comparator with a known offset
* ---------------------------------------------------------------------------
* Test-only: the ports of comparator_core, no transistors. DOUT goes high when
* INP - INN exceeds the offset just after EN rises, and holds. The offset
* (volts, global parameters) depends on the latch load order, the previous
* decision and the input common mode:
*   off_1020_high  off_1020_low   LP 10 fF, LN 20 fF; previous DOUT high, low
*   off_2010_high  off_2010_low   LP 20 fF, LN 10 fF
*   off_cm_slope                  volts per volt of common mode away from 0.32 V
*   dout_stuck                    below 0: decides; else DOUT = dout_stuck*VDD
*   latch_split                   LP - LN of a decision, as a share of VDD
*   meta_window                   volts: an input nearer the offset than this
*                                 leaves the latch split by a tenth of latch_split
*                                 (not resolved by the read), as near the trip
* While EN is high the latch nodes split by latch_split*VDD towards the decision
* (LP high for DOUT high); while EN is low they sit at VDD.

.subckt comparator_core INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS

* load order: equal currents into both latch nodes from 0.1 to 0.5 ns, the
* lighter load rises more; the order is held after that
vwindow window  VSS     pulse(0 1 0.1n 10p 10p 0.4n 1)
border  VSS     order   i = v(window) > 0.5 ? 10m*((v(LP) > v(LN) ? 1 : 0) - v(order)) : 0
corder  order   VSS     1p
rorder  order   VSS     1e12
req     EQ      VSS     1meg
rvbp    VBP     VSS     1meg

* offset and the wanted decision, from the decision held before this EN pulse
boff    off     VSS     v = (v(order) > 0.5 ? (v(prev) > 0.5 ? {off_1020_high} : {off_1020_low})
+                                           : (v(prev) > 0.5 ? {off_2010_high} : {off_2010_low}))
+                           + {off_cm_slope}*((v(INP) + v(INN))/2 - 0.32)
bwant   want    VSS     v = v(INP, INN) > v(off) ? 1 : 0

* decision: held tracks want for about 0.7 ns after EN rises (XSPICE flip-flops
* keep their state from one tran to the next, so none is used here)
rdelay  EN      late    10k
cdelay  late    VSS     100f
bheld   VSS     held    i = (v(EN, VSS) > v(VDD, VSS)/2 && v(late, VSS) < v(VDD, VSS)/2) ? 10m*(v(want) - v(held)) : 0
cheld   held    VSS     1p
rheld   held    VSS     1e12
* previous decision: tracks held while EN is low, frozen while EN is high
bprev   VSS     prev    i = v(EN, VSS) < v(VDD, VSS)/2 ? 10m*(v(held) - v(prev)) : 0
cprev   prev    VSS     1p
rprev   prev    VSS     1e12

* split of a decision: a tenth within meta_window of the offset
bsplit  split   VSS     v = abs(v(INP, INN) - v(off)) < {meta_window} ? 0.1*{latch_split} : {latch_split}
* latch nodes: 10 uA each in the window, else driven through 1 mS to their level
bnodep  VSS     LP      i = v(window) > 0.5 ? 10u : 1m*((v(EN, VSS) > v(VDD, VSS)/2
+                           ? v(VDD, VSS)*(0.5 + v(split)*(v(held) - 0.5)) : v(VDD, VSS)) - v(LP, VSS))
bnoden  VSS     LN      i = v(window) > 0.5 ? 10u : 1m*((v(EN, VSS) > v(VDD, VSS)/2
+                           ? v(VDD, VSS)*(0.5 - v(split)*(v(held) - 0.5)) : v(VDD, VSS)) - v(LN, VSS))
rleakp  LP      VSS     1e12
rleakn  LN      VSS     1e12

* outputs
bdout   DOUT    VSS     v = {dout_stuck} < 0 ? v(held)*v(VDD, VSS) : {dout_stuck}*v(VDD, VSS)
bdoutb  DOUTB   VSS     v = v(VDD, VSS) - v(DOUT, VSS)

.ends comparator_core
