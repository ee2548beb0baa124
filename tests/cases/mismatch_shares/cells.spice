* cells of a made-up comparator for the share tool's tests
.subckt preamp INP INN VBP OP ON VDD VSS
XMINP ON INP TAIL VDD sky130_fd_pr__pfet_01v8 L=0.25 W=96 nf=16 mult=1 m=1
XMINN OP INN TAIL VDD sky130_fd_pr__pfet_01v8 L=0.25 W=96 nf=16 mult=1 m=1
.ends
.subckt eq_latch OP ON EN LP LN EQ VDD VSS
XMXNP LP LN T VSS sky130_fd_pr__nfet_01v8 L=0.3 W=4 nf=1 mult=1 m=1
XMXNN LN LP T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 mult=1 m=1
.ends
