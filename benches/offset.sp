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

* ------------------------------- core --------------------------------------
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cdout   dout 0    5f
cdoutb  doutb 0   5f

* ------------------------------- search ------------------------------------
* inputs, clock, latch loads and the bisection
.include offset_search.sp

.end
