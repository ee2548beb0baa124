* The cells of bench noise
* comparator_core, extracted by Magic
* test-only: the circuit of schematic.spice as one flat extracted subcircuit,
* devices renumbered, some with drain and source swapped, wire capacitors;
* labelled nets by their flat names, the others (PR among them) by position
.subckt comparator_core INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
X0 VDD VBP xpre_tail VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 xpre_tail INP ON VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=96 l=0.18
X2 OP INN xpre_tail VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=96 l=0.18
X3 VSS OP OP VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 w=7.5 l=1
X4 ON ON VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 w=7.5 l=1
X5 VSS ON OP VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=5.2 l=1
X6 ON OP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=5.2 l=1
X7 OP INP sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 ON a_n310_412# OP VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xpre2_tail VBP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X10 VDD VBP xpre2_tail VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X11 ON2 OP xpre2_tail VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.6 as=1.74 ps=12.6 w=24 l=0.18
X12 xpre2_tail ON OP2 VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.6 as=1.74 ps=12.6 w=24 l=0.18
X13 OP2 OP2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.54 pd=4.08 as=0.54 ps=4.08 w=3.75 l=1
X14 VSS ON2 ON2 VSS sky130_fd_pr__nfet_01v8 ad=0.54 pd=4.08 as=0.54 ps=4.08 w=3.75 l=1
X15 OP2 ON2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.38 pd=3.18 as=0.38 ps=3.18 w=2.6 l=1
X16 VSS OP2 ON2 VSS sky130_fd_pr__nfet_01v8 ad=0.38 pd=3.18 as=0.38 ps=3.18 w=2.6 l=1
X17 OP2 a_n310_412# ON2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X18 a_702_96# LN LP VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
X19 LN LP a_702_96# VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
X20 VDD LN LP VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.3
X21 LN LP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.3
X22 VSS EN a_702_96# VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=0.3
X23 VSS ON2 a_640_20# VSS sky130_fd_pr__nfet_01v8 ad=0.7425 pd=4.83 as=0.8145 ps=4.93 w=18 l=0.25
X24 a_760_20# OP2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7425 pd=4.83 as=0.8145 ps=4.93 w=18 l=0.25
X25 a_640_20# EN LP VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X26 LN EN a_760_20# VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X27 LN EQ LP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=3.26 as=0.58 ps=3.26 w=2.52 l=0.15
X28 LN EQB LP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.38 pd=2.64 as=0.38 ps=2.64 w=1.68 l=0.35
X29 VDD EN a_212_300# VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X30 a_212_300# EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X31 VDD EN EQ VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X32 a_250_330# EN EQ VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X33 VSS a_212_300# a_250_330# VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X34 a_300_330# a_212_300# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.6 as=1.45 ps=10.6 w=5 l=0.15
X35 EQB EN a_300_330# VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.6 as=1.45 ps=10.6 w=5 l=0.15
X36 VSS a_212_300# EQB VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.5 as=0.07 ps=0.75 w=0.84 l=0.15
X37 a_n310_412# EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X38 VDD EN a_n310_412# VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X39 LN LP a_880_150# VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X40 a_880_150# EN a_880_200# VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X41 a_920_150# LN LP VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X42 a_920_200# EN a_920_150# VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X43 VDD a_880_200# DOUT VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X44 DOUTB a_920_200# VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
Cw0 OP ON 1.2e-15
Cw1 EQB VSS 1.96e-14
Cw2 a_300_330# a_212_300# 3.1e-17
Cw3 DOUT DOUTB 8.8e-16
Cw4 OP2 ON2 0.8e-15
.ends comparator_core
