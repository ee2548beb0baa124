* ---------------------------------------------------------------------------
* power  column power at 5 MS/s, logic as kit-cell transistors
* ---------------------------------------------------------------------------

.include $ROOT/build/synth/sar_ctrl.spice
.include power_body.sp

* estimate of the clock net across the synthesised logic, which has no wires
Cwire_clk    CLK       0 20f

.end
