* run at tt: test-only deck for benches/noise_shares.py, devices as signoff writes them
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
xbias   ib run vbp vdd 0 bias
xpre    inp inn vbp op on vdd 0 preamp
xlat    op on en lp ln eq vdd 0 eqb eq_latch_eqports
xsr     lp ln en dout doutb vdd 0 sr_stage
cloadp  lp   0    10f
