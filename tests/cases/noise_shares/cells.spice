* cells: test-only, one or two devices of each group
.subckt bias IBIAS RUN VBP VDD VSS
XMDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as=0.29 pd=2.58 ps=2.58 m=1
.ends bias
.subckt preamp INP INN VBP OP ON VDD VSS
XMTAIL1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as=1.16 pd=8.58 ps=8.58 m=1
XMINP ON INP TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 m=1
XMINN OP INN TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 m=1
XMLOADP OP OP VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=1
XMFBP OP ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2.25 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=1
CWOP OP VSS 2f m=1
.ends preamp
.subckt eq_latch_eqports OP ON EN LP LN EQ VDD VSS EQB
XMINJP IP ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMTAIL T EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMXNP LP LN T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMXPP LP LN VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
XMEQN LP EQ LN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
.ends eq_latch_eqports
.subckt sr_stage LP LN EN DOUT DOUTB VDD VSS
XMDETP XP LP LN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends sr_stage
