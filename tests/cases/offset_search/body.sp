* ---------------------------------------------------------------------------
* body  stand-in core, its loads and the search
* ---------------------------------------------------------------------------
* Supplies the parameters and temperature that signoff gives the real bench.

.param  vdd           = 1.8
.temp   27

vdd     vdd  0    {vdd}
xcore   inp inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cdout   dout 0    5f
cdoutb  doutb 0   5f

.include comparator_stand_in.sp
.include ../../../benches/offset_search.sp
