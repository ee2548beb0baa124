* ---------------------------------------------------------------------------
* kick_short  120 mV series source on INP, beyond the 100 mV kick
* ---------------------------------------------------------------------------
* Neither kick crosses the offset, so the positive kick decides low.

.param  vdd           = 1.8
.param  off_1020_high = 1m
.param  off_1020_low  = -1m
.param  off_2010_high = 0.5m
.param  off_2010_low  = -0.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 0
.temp   27

vdd     vdd  0    {vdd}
vseries inp  inp_core 120m
xcore   inp_core inn vbp en lp ln eqo dout doutb vdd 0 comparator_core
cdout   dout 0    5f
cdoutb  doutb 0   5f

.include comparator_stand_in.sp
.include ../../../benches/offset_search.sp

.end
