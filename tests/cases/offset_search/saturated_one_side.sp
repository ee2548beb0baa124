* ---------------------------------------------------------------------------
* saturated_one_side  +80 mV after a high decision, +60 mV after a low one
* ---------------------------------------------------------------------------
* Only the side after a high decision lies beyond the widest window: its
* bound, 64 mV, is the worst, and the signed mean is (64 + 60)/2 = 62 mV, a
* bound towards the saturated side.

.param  off_1020_high = 80m
.param  off_1020_low  = 60m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 0

.include body.sp

.end
