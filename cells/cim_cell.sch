v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -600 480 -540 480 {}
N -600 520 -540 520 {}
N -120 -250 -120 -300 {}
N -120 -300 120 -300 {}
N 120 -300 120 -250 {}
N -120 -70 -120 -20 {}
N -120 -20 120 -20 {}
N 120 -20 120 -70 {}
N -120 -220 -150 -220 {}
N -120 -100 -150 -100 {}
N 120 -220 150 -220 {}
N 120 -100 150 -100 {}
N -120 -190 -120 -150 {}
N -120 -150 -120 -130 {}
N 120 -190 120 -170 {}
N 120 -170 120 -130 {}
N -80 -220 -60 -220 {}
N -60 -220 -60 -170 {}
N -60 -170 -60 -100 {}
N -60 -100 -80 -100 {}
N 80 -220 60 -220 {}
N 60 -220 60 -150 {}
N 60 -150 60 -100 {}
N 60 -100 80 -100 {}
N -440 -150 -300 -150 {}
N -300 -150 -120 -150 {}
N -120 -150 60 -150 {}
N 440 -170 120 -170 {}
N 120 -170 -60 -170 {}
N -440 -180 -410 -180 {}
N 440 -200 410 -200 {}
N -480 -180 -500 -180 {}
N -500 -180 -500 -340 {}
N 480 -200 500 -200 {}
N 500 -200 500 -340 {}
N -600 -340 -500 -340 {}
N -500 -340 500 -340 {}
N -440 -210 -440 -380 {}
N -440 -380 -600 -380 {}
N 440 -230 440 -400 {}
N 440 -400 -600 -400 {}
N -80 140 -50 140 {}
N 120 140 150 140 {}
N -80 260 -50 260 {}
N -80 360 -50 360 {}
N -80 110 -80 90 {}
N 120 110 120 90 {}
N -80 170 -80 200 {}
N -80 200 -80 230 {}
N 120 170 120 200 {}
N 120 200 -80 200 {}
N -80 290 -80 330 {}
N -80 390 -80 420 {}
N -120 140 -140 140 {}
N -140 140 -140 200 {}
N -140 200 -140 260 {}
N -140 260 -120 260 {}
N -600 200 -140 200 {}
N -300 -150 -300 40 {}
N -300 40 -300 360 {}
N -300 360 -120 360 {}
N -300 40 60 40 {}
N 60 40 60 140 {}
N 60 140 80 140 {}
N 120 200 260 200 {}
N 320 140 350 140 {}
N 320 260 350 260 {}
N 320 110 320 90 {}
N 320 290 320 310 {}
N 280 140 260 140 {}
N 260 140 260 200 {}
N 260 200 260 260 {}
N 260 260 280 260 {}
N 320 170 320 200 {}
N 320 200 320 230 {}
N 320 200 520 200 {}
N 520 200 520 170 {}
N 520 110 520 40 {}
N 520 40 560 40 {}
C {ipin.sym} -600 -340 0 0 {name=p1 lab=WWL}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=WBL}
C {ipin.sym} -600 -400 0 0 {name=p3 lab=WBLB}
C {ipin.sym} -600 200 0 0 {name=p4 lab=RWL}
C {iopin.sym} 560 40 0 0 {name=p5 lab=P}
C {iopin.sym} -600 480 0 1 {name=p6 lab=VDD}
C {iopin.sym} -600 520 0 1 {name=p7 lab=VSS}
C {lab_pin.sym} -540 480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -540 520 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -300 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -20 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -220 0 1 {name=MPL
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -150 -220 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 1 {name=MNL
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -150 -100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MPR
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 150 -220 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MNR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 150 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -200 -150 0 0 {name=l9 sig_type=std_logic lab=Q}
C {lab_wire.sym} 300 -170 0 0 {name=l10 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} -460 -180 0 0 {name=MAL
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -410 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 1 {name=MAR
W=0.55
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 410 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 140 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -50 140 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=MPW
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 150 140 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 260 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -50 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 360 0 0 {name=MNW
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -50 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 90 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 90 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -80 310 0 0 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} -80 420 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 200 0 0 {name=l21 sig_type=std_logic lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MPD
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 350 140 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MND
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 350 260 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 90 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 310 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 140 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_wire.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=B}
T {---------------------------------------------------------------------------
cim_cell  8T weight cell and plate driver
---------------------------------------------------------------------------} -600 -620 0 0 0.3 0.3 {}
T {storage} -600 -500 0 0 0.3 0.3 {}
T {weak pull-up,
writable at fs cold} -130 -196 0 1 0.15 0.15 {}
T {pull-down} -130 -76 0 1 0.15 0.15 {}
T {weak pull-up,
writable at fs cold} 130 -196 0 0 0.15 0.15 {}
T {pull-down} 130 -76 0 0 0.15 0.15 {}
T {access, 2x
pull-up strength} -430 -156 0 0 0.15 0.15 {}
T {access, 2x
pull-up strength} 430 -176 0 1 0.15 0.15 {}
T {read port  R = NAND(Q, RWL), static} -600 -10 0 0 0.3 0.3 {}
T {holds R high
while RWL low} -70 164 0 0 0.15 0.15 {}
T {holds R high
while Q low} 130 164 0 0 0.15 0.15 {}
T {read access,
gate only on Q} -70 284 0 0 0.15 0.15 {}
T {read buffer} -70 384 0 0 0.15 0.15 {}
T {plate driver  B = Q and RWL} 240 20 0 0 0.3 0.3 {}
T {tau 0.1 ns
on one unit} 330 164 0 0 0.15 0.15 {}
T {tau 0.1 ns
on one unit} 330 284 0 0 0.15 0.15 {}
T {unit Cu,
2 um square drawn} 630 130 0 0 0.15 0.15 {}
