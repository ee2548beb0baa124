* test-only: noise_core.spice as benches/noise.py writes it, one or two devices
* of each group, drains and sources in the extraction's mixed order
.subckt bias IBIAS RUN VBP VDD VSS
XMDIODE VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
.ends bias
.subckt comparator_core_eqports INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS EQB
xxpre_xminp ON INP xpre_tail VDD sky130_fd_pr__pfet_01v8 l=0.18 w=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' m=1
x14 xpre_tail INN OP VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.18
x89 VDD VBP xpre_tail VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
x1 VSS ON ON VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 w=3.75 l=1
x15 VSS ON OP VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=2.6 l=1
x22 OP INP sky130_fd_pr__cap_mim_m3_1 l=2 w=2
x74 ON PR OP VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
x70 OP2 ON xpre2_tail VDD sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.6 as=1.74 ps=12.6 w=24 l=0.18
xxpre2_xminp ON2 OP xpre2_tail VDD sky130_fd_pr__pfet_01v8 l=0.18 w=24 nf=4 m=1
x71 VDD VBP xpre2_tail VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
x72 OP2 OP2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.54 pd=4.08 as=0.54 ps=4.08 w=3.75 l=1
x73 VSS OP2 ON2 VSS sky130_fd_pr__nfet_01v8 ad=0.38 pd=3.18 as=0.38 ps=3.18 w=2.6 l=1
x75 OP2 a_n310_412# ON2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
x0 VSS ON2 xlat_ip VSS sky130_fd_pr__nfet_01v8 ad=0.7425 pd=4.83 as=0.8145 ps=4.93 w=18 l=0.25
x10 LN LP xlat_t VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
x67 xlat_t LN LP VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
x28 LN LP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.3
x91 VDD LN LP VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.3
x61 LN EQ LP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=1.74 as=0.29 ps=1.74 w=1.26 l=0.15
x41 LN EQB LP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.19 pd=1.32 as=0.19 ps=1.32 w=0.84 l=0.35
x55 xsr_xp LP LN VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
x57 LP LN xsr_xn VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
x63 LP EN xlat_ip VSS sky130_fd_pr__nfet_01v8 ad=0.21763 pd=1.45 as=0.0693 ps=0.75 w=0.42 l=0.15
x29 xpulse_eqb_mid xpulse_enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.01 as=0.55 ps=4.02 w=1.68 l=0.15
Cw0 OP ON 1.2e-15
Cw1 OP2 ON2 0.8e-15
.ends comparator_core_eqports
