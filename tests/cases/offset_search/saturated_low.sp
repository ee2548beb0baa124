* ---------------------------------------------------------------------------
* saturated_low  -100 mV at 20/10, beyond every window
* ---------------------------------------------------------------------------

.param  off_1020_high = 3m
.param  off_1020_low  = 3m
.param  off_2010_high = -100m
.param  off_2010_low  = -100m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 0

.include body.sp

.end
