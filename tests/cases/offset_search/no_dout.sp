* ---------------------------------------------------------------------------
* no_dout  core output on a node the search does not read
* ---------------------------------------------------------------------------

.param  vdd           = 1.8
.param  off_1020_high = 3m
.param  off_1020_low  = 3m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 0
.temp   27

vdd     vdd  0    {vdd}
xcore   inp inn vbp en lp ln eqo decision decisionb vdd 0 comparator_core
cdout   decision  0    5f
cdoutb  decisionb 0    5f

.include comparator_stand_in.sp
.include ../../../benches/offset_search.sp

.end
