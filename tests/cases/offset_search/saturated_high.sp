* ---------------------------------------------------------------------------
* saturated_high  +80 mV at 10/20, beyond every window
* ---------------------------------------------------------------------------
* Inside the +-100 mV kick, so both previous states are set, and outside the
* widest window: the 10/20 cases print their bound, 64 mV.

.param  off_1020_high = 80m
.param  off_1020_low  = 80m
.param  off_2010_high = -1.5m
.param  off_2010_low  = -1.5m
.param  off_cm_slope  = 0
.param  dout_stuck    = -1
.param  latch_split   = 1
.param  MC_MM_SWITCH  = 0
.param  meta_window   = 0

.include body.sp

.end
