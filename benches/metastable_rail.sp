* ---------------------------------------------------------------------------
* metastable_rail  metastable line and load-ratio offset of eq_latch_rail
* ---------------------------------------------------------------------------
* Outside CI (make metastable). The rail-precharged twin alone, its injection
* inputs OP and ON from ideal sources; the body below holds the sources, the
* loads and both measurements. A decision of this latch starts when EN rises
* and releases the precharge.

.param start_at_eq = 0
xpulse  en eqo eqb enb pr vdd 0 eq_pulse
xlat    op on en enb eqo eqb lp ln vdd 0 eq_latch_rail

.include metastable_body.sp

.end
