* ---------------------------------------------------------------------------
* metastable_eq  metastable line and load-ratio offset of eq_latch
* ---------------------------------------------------------------------------
* Outside CI (make metastable). The equalized latch alone, its injection
* inputs OP and ON from ideal sources; the body below holds the sources, the
* loads and both measurements. A decision of this latch starts when EQ
* releases LP and LN.

.param start_at_eq = 1
xpulse  en eqo eqb enb pr vdd 0 eq_pulse
xlat    op on en enb eqo eqb lp ln vdd 0 eq_latch

.include metastable_body.sp

.end
