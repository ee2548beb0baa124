* The cells of bench noise
* comparator_core
* test-only: a small schematic core, shaped as signoff writes $SIGNOFF_NETLIST
.subckt preamp INP INN VBP PR OP ON VDD VSS
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' nrd=0 nrs=0 mult=1 m=1
XMINP ON INP TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=96 nf=16 mult=1 m=1
XMINN OP INN TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=96 nf=16 mult=1 m=1
XMLOADP OP OP VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=7.5 nf=1 mult=1 m=1
XMLOADN ON ON VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=7.5 nf=1 mult=1 m=1
XMFBP OP ON VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=5.2 nf=1 mult=1 m=1
XMFBN ON OP VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=5.2 nf=1 mult=1 m=1
XCNP OP INP sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
XMRST OP PR ON VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
.ends preamp

.subckt preamp2 INP INN VBP PR OP ON VDD VSS
XMTAIL1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 mult=1 m=1
XMTAIL2 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=4 nf=1 mult=1 m=1
XMINP ON INP TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=24 nf=4 mult=1 m=1
XMINN OP INN TAIL VDD sky130_fd_pr__pfet_01v8 l=0.18 w=24 nf=4 mult=1 m=1
XMLOADP OP OP VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=3.75 nf=1 mult=1 m=1
XMLOADN ON ON VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=3.75 nf=1 mult=1 m=1
XMFBP OP ON VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2.6 nf=1 mult=1 m=1
XMFBN ON OP VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2.6 nf=1 mult=1 m=1
XMRST OP PR ON VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
.ends preamp2

.subckt eq_latch OP ON EN ENB EQ EQB LP LN VDD VSS
XMXNP LP LN T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 mult=1 m=1
XMXNN LN LP T VSS sky130_fd_pr__nfet_01v8 l=0.3 w=4 nf=1 mult=1 m=1
XMXPP LP LN VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=8 nf=1 mult=1 m=1
XMXPN LN LP VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=8 nf=1 mult=1 m=1
XMTAIL T EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.3 w=0.75 nf=1 mult=1 m=1
XMINJP IP ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=18 nf=1 mult=1 m=1
XMINJN IN OP VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=18 nf=1 mult=1 m=1
XMSTP LP EN IP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMSTN LN EN IN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMEQN LP EQ LN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2.52 nf=1 mult=1 m=1
XMEQP LP EQB LN VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1.68 nf=1 mult=1 m=1
.ends eq_latch

.subckt eq_pulse EN EQ EQB ENB PR VDD VSS
XMPENB ENB EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMNENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMPAEQ EQ EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMNAEQ EQ EN EQ_mid VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMNBEQ EQ_mid ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMPAEQB EQB_mid ENB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 mult=1 m=1
XMPBEQB EQB EN EQB_mid VDD sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 mult=1 m=1
XMNAEQB EQB ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMNAPR PR EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 mult=1 m=1
XMPAPR PR EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
CWEQB EQB VSS 19.6f m=1
CWENB ENB VSS 8.2f m=1
.ends eq_pulse

.subckt sr_stage LP LN EN DOUT DOUTB VDD VSS
XMDETP XP LP LN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMGATP SETB EN XP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMDETN XN LN LP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMGATN RSTB EN XN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMPAQ DOUT SETB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
XMPAQB DOUTB RSTB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 mult=1 m=1
CWDOUT DOUT VSS 3.8f m=1
.ends sr_stage

.subckt comparator_core INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
xpre INP INN VBP PR OP ON VDD VSS preamp
xpre2 OP ON VBP PR OP2 ON2 VDD VSS preamp2
xlat OP2 ON2 EN ENB EQ EQB LP LN VDD VSS eq_latch
xsr LP LN EN DOUT DOUTB VDD VSS sr_stage
xpulse EN EQ EQB ENB PR VDD VSS eq_pulse
.ends comparator_core
