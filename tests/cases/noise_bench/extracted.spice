* The cells of bench noise
* comparator_core, extracted by Magic
* test-only: the circuit of schematic.spice as one flat extracted subcircuit,
* devices renumbered, some with drain and source swapped, wire capacitors
.subckt comparator_core INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
X0 VDD VBP xpre_tail VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 xpre_tail INP on VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=96 l=0.18
X2 op INN xpre_tail VDD sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=96 l=0.18
X3 VSS op op VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 w=7.5 l=1
X4 on on VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=1.0875 ps=8.08 w=7.5 l=1
X5 VSS on op VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=5.2 l=1
X6 on op VSS VSS sky130_fd_pr__nfet_01v8 ad=0.754 pd=5.78 as=0.754 ps=5.78 w=5.2 l=1
X7 op INP sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 xlat_t LN LP VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
X9 LN LP xlat_t VSS sky130_fd_pr__nfet_01v8 ad=0.7415 pd=4.43 as=0.86 ps=4.43 w=4 l=0.3
X10 VDD LN LP VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.3
X11 LN LP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.3
X12 VSS EN xlat_t VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.75 l=0.3
X13 VSS on xlat_ip VSS sky130_fd_pr__nfet_01v8 ad=0.7425 pd=4.83 as=0.8145 ps=4.93 w=18 l=0.25
X14 xlat_in op VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7425 pd=4.83 as=0.8145 ps=4.93 w=18 l=0.25
X15 xlat_ip EN LP VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X16 LN EN xlat_in VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X17 LN EQ LP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=1.74 as=0.29 ps=1.74 w=1.26 l=0.15
X18 LN xlat_eqb LP VDD sky130_fd_pr__pfet_01v8_lvt ad=0.19 pd=1.32 as=0.19 ps=1.32 w=0.84 l=0.35
X19 VDD EN xlat_enb VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X20 xlat_enb EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X21 VDD EN EQ VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X22 xlat_eq_mid EN EQ VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X23 VSS xlat_enb xlat_eq_mid VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X24 xlat_eqb_mid xlat_enb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.01 as=0.55 ps=4.02 w=1.68 l=0.15
X25 xlat_eqb EN xlat_eqb_mid VDD sky130_fd_pr__pfet_01v8 ad=0.55 pd=4.02 as=0.28 ps=2.01 w=1.68 l=0.15
X26 VSS xlat_enb xlat_eqb VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.5 as=0.07 ps=0.75 w=0.42 l=0.15
X27 LN LP xsr_xp VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X28 xsr_xp EN xsr_setb VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X29 xsr_xn LN LP VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X30 xsr_rstb EN xsr_xn VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X31 VDD xsr_setb DOUT VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
X32 DOUTB xsr_rstb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.84 l=0.15
Cw0 op on 1.2e-15
Cw1 xlat_eqb VSS 1.96e-14
Cw2 xlat_eqb_mid xlat_enb 3.1e-17
Cw3 DOUT DOUTB 8.8e-16
.ends comparator_core
