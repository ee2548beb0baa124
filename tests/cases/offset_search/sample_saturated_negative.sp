* ---------------------------------------------------------------------------
* sample_saturated_negative  mismatch sample: -80 mV, beyond the widest window
* ---------------------------------------------------------------------------

.param  off_1020_high = -80m
.param  off_1020_low  = -80m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 1
.param  meta_window   = 0

.include body.sp

.end
