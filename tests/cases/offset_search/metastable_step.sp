* ---------------------------------------------------------------------------
* metastable_step  known offsets that bisection steps land on exactly; the
* latch does not resolve within 20 uV of the trip
* ---------------------------------------------------------------------------

.param  off_1020_high = 3m
.param  off_1020_low  = 3m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 20u

.include body.sp

.end
