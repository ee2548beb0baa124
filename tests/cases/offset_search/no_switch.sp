* ---------------------------------------------------------------------------
* no_switch  no MC_MM_SWITCH parameter: the run cannot tell its kind
* ---------------------------------------------------------------------------

.param  off_1020_high = 3m
.param  off_1020_low  = 3m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  meta_window   = 0

.include body.sp

.end
