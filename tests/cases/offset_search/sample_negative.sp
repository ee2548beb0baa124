* ---------------------------------------------------------------------------
* sample_negative  mismatch sample: -4.1 and -2.9 mV at 10/20
* ---------------------------------------------------------------------------
* A sample searches CM 0.32 V at loads 10/20 alone; the 20/10 loads and the other
* common modes would saturate.

.param  off_1020_high = -4.1m
.param  off_1020_low  = -2.9m
.param  off_2010_high = -100m
.param  off_2010_low  = -100m
.param  off_cm_slope  = 300m
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 1
.param  meta_window   = 0

.include body.sp

.end
