* ---------------------------------------------------------------------------
* power_routed  column power at 5 MS/s, logic as routed with its clock tree
* ---------------------------------------------------------------------------

.include $ROOT/build/routed/sar_ctrl.spice
.include power_body.sp

.end
