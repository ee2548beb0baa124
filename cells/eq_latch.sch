v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -640 -780 -640 {}
N -780 -640 -320 -640 {}
N -320 -640 320 -640 {}
N 320 -640 780 -640 {}
N -780 -560 -750 -560 {}
N -780 -590 -780 -640 {}
N -820 -560 -840 -560 {}
N 780 -560 750 -560 {}
N 780 -590 780 -640 {}
N 820 -560 840 -560 {}
N -320 -560 -350 -560 {}
N -320 -590 -320 -640 {}
N 320 -560 350 -560 {}
N 320 -590 320 -640 {}
N -320 -420 -350 -420 {}
N 320 -420 350 -420 {}
N -320 -530 -320 -480 {}
N -320 -480 -320 -450 {}
N 320 -530 320 -500 {}
N 320 -500 320 -450 {}
N -280 -560 -260 -560 {}
N -260 -560 -260 -500 {}
N -260 -500 -260 -420 {}
N -260 -420 -280 -420 {}
N 280 -560 260 -560 {}
N 260 -560 260 -480 {}
N 260 -480 260 -420 {}
N 260 -420 280 -420 {}
N -260 -500 320 -500 {}
N 260 -480 -320 -480 {}
N -780 -530 -780 -480 {}
N -780 -480 -720 -480 {}
N -720 -480 -320 -480 {}
N 780 -530 780 -500 {}
N 780 -500 720 -500 {}
N 720 -500 320 -500 {}
N -320 -390 -320 -360 {}
N -320 -360 0 -360 {}
N 0 -360 320 -360 {}
N 320 -360 320 -390 {}
N 0 -310 30 -310 {}
N 0 -340 0 -360 {}
N -40 -310 -60 -310 {}
N 0 -280 0 -260 {}
N -720 -480 -720 -320 {}
N -720 -320 -720 -240 {}
N -720 -240 -720 -120 {}
N -720 -120 -720 30 {}
N 720 -500 720 -320 {}
N 720 -320 720 -140 {}
N 720 -140 720 -20 {}
N 720 -20 720 30 {}
N -720 -320 -900 -320 {}
N 720 -320 900 -320 {}
N -720 -240 -480 -240 {}
N -480 -240 -260 -240 {}
N -260 -240 40 -240 {}
N 40 -240 240 -240 {}
N -720 -120 -480 -120 {}
N -480 -120 -260 -120 {}
N -480 -180 -450 -180 {}
N -480 -210 -480 -240 {}
N -480 -150 -480 -120 {}
N -520 -180 -540 -180 {}
N -260 -180 -230 -180 {}
N -260 -210 -260 -240 {}
N -260 -150 -260 -120 {}
N -300 -180 -320 -180 {}
N 40 -130 70 -130 {}
N 40 -160 40 -240 {}
N 40 -100 40 -20 {}
N 0 -130 -20 -130 {}
N 240 -130 270 -130 {}
N 240 -160 240 -240 {}
N 240 -100 240 -20 {}
N 200 -130 180 -130 {}
N 40 -20 240 -20 {}
N 240 -20 380 -20 {}
N 380 -20 600 -20 {}
N 600 -20 720 -20 {}
N 720 -140 600 -140 {}
N 600 -140 380 -140 {}
N 380 -80 410 -80 {}
N 380 -110 380 -140 {}
N 380 -50 380 -20 {}
N 340 -80 320 -80 {}
N 600 -80 630 -80 {}
N 600 -110 600 -140 {}
N 600 -50 600 -20 {}
N 560 -80 540 -80 {}
N -720 60 -690 60 {}
N -760 60 -780 60 {}
N 720 60 690 60 {}
N 760 60 780 60 {}
N -720 90 -720 160 {}
N -720 160 -720 230 {}
N 720 90 720 160 {}
N 720 160 720 230 {}
N -720 160 -460 160 {}
N 720 160 460 160 {}
N -460 130 -430 130 {}
N -460 100 -460 80 {}
N -500 130 -520 130 {}
N 460 130 430 130 {}
N 460 100 460 80 {}
N 500 130 520 130 {}
N -720 260 -690 260 {}
N -760 260 -900 260 {}
N 720 260 690 260 {}
N 760 260 900 260 {}
N -900 340 -720 340 {}
N -720 340 720 340 {}
N -720 290 -720 340 {}
N 720 290 720 340 {}
N -180 220 -180 200 {}
N -180 280 -180 300 {}
N -180 300 180 300 {}
N 180 300 180 280 {}
N -220 250 -240 250 {}
N -180 250 -150 250 {}
N 180 220 180 200 {}
N 220 250 240 250 {}
N 180 250 150 250 {}
C {ipin.sym} -900 260 0 0 {name=p1 lab=ON}
C {ipin.sym} 900 260 0 1 {name=p2 lab=OP}
C {opin.sym} -900 -320 0 1 {name=p4 lab=LP}
C {opin.sym} 900 -320 0 0 {name=p5 lab=LN}
C {iopin.sym} -900 -640 0 1 {name=p7 lab=VDD}
C {iopin.sym} -900 340 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -800 -560 0 0 {name=MPREP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -750 -560 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -840 -560 0 0 {name=l2 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 1 {name=MPREN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 750 -560 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -560 0 1 {name=l4 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} -300 -560 0 1 {name=MXPP
W=8
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -350 -560 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MXPN
W=8
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 350 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -420 0 1 {name=MXNP
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -350 -420 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=MXNN
W=4
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 350 -420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 160 -360 0 0 {name=l9 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} -20 -310 0 0 {name=MTAIL
W=0.75
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 30 -310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 -310 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 0 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -180 0 0 {name=MEQDP
W=1.9
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -450 -180 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -540 -180 0 0 {name=l14 sig_type=std_logic lab=EQB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -180 2 1 {name=MEQDPP
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -230 -180 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -180 0 0 {name=l16 sig_type=std_logic lab=EQ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -130 0 0 {name=MEQN
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 70 -130 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -130 0 0 {name=l18 sig_type=std_logic lab=EQ}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -130 2 1 {name=MEQP
W=1.68
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 270 -130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -130 0 0 {name=l20 sig_type=std_logic lab=EQB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -80 0 0 {name=MEQDN
W=1.9
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 410 -80 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -80 0 0 {name=l22 sig_type=std_logic lab=EQB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -80 2 1 {name=MEQDPN
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 630 -80 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -80 0 0 {name=l24 sig_type=std_logic lab=EQ}
C {sky130_fd_pr/nfet_01v8.sym} -740 60 0 0 {name=MSTP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -690 60 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 60 0 0 {name=l26 sig_type=std_logic lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 740 60 0 1 {name=MSTN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 690 60 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 60 0 1 {name=l28 sig_type=std_logic lab=EN}
C {lab_wire.sym} -600 160 0 0 {name=l29 sig_type=std_logic lab=IP}
C {lab_wire.sym} 600 160 0 0 {name=l30 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} -480 130 0 0 {name=MDUP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -430 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -460 80 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -520 130 0 0 {name=l33 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 480 130 0 1 {name=MDUN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 430 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 80 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 130 0 1 {name=l36 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -740 260 0 0 {name=MINJP
W=18
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -690 260 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 260 0 1 {name=MINJN
W=18
L=0.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 690 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MEQIP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -180 200 0 1 {name=l201 sig_type=std_logic lab=IP}
C {lab_pin.sym} -240 250 0 0 {name=l202 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -150 250 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 1 {name=MEQIN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 200 0 0 {name=l204 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 250 0 1 {name=l205 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 150 250 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 0 300 0 0 {name=l207 sig_type=std_logic lab=IM}
T {injection-node equalizer: IP and IN joined through two series
0.42/0.15 while EN is low, so that the split that a decision leaves on
the injection pair's drains does not kick OP and ON differentially as
they recover after the stages' reset (memory: 2:1 offset 1.9 mV at
ff_hot without it)} -170 320 0 0 0.12 0.12 {}
T {---------------------------------------------------------------------------
eq_latch  equalized cross-coupled latch
---------------------------------------------------------------------------} -880 -860 0 0 0.3 0.3 {}
T {resets LP to VDD while EN is low: no memory, and
the nfet equalizer conducts as LP falls to Vm} -770 -536 0 0 0.15 0.15 {}
T {reset twin on LN} 770 -536 0 1 0.15 0.15 {}
T {cross-coupled pfet: twice the
nfet width, Vm near mid-rail} -330 -536 0 1 0.15 0.15 {}
T {cross-coupled twin} 330 -536 0 0 0.15 0.15 {}
T {cross-coupled nfet: W/L for resolve at
ss_cold; wider raises its gm at the
metastable point, and so its offset} -330 -396 0 1 0.15 0.15 {}
T {cross-coupled twin} 330 -396 0 0 0.15 0.15 {}
T {latch tail: on only while EN; its current
sets the latch gm at Vm (offset) against
the regeneration (resolve at ss_cold)} 10 -286 0 0 0.15 0.15 {}
T {dummy on EQB: takes back the charge LP
gets at release; 0.75 of the equalizer
nfet, the balance of least residue over
the corners with the pfet dummy at 0.75} -470 -156 0 0 0.15 0.15 {}
T {pfet dummy on EQ: 0.75 of
the equalizer pfet, as the nfet
dummy is of its nfet} -250 -140 0 0 0.15 0.15 {}
T {equalizer nfet, lvt: on at the metastable
point at 1.71 V, -20 C; 2.52 holds the
latch at fs, 85 C, 1.89 V, where 1.26
was barely above the latch's gm} 50 -106 0 0 0.15 0.15 {}
T {equalizer pfet, lvt: conducts where the
nfet is weak (high Vm, slow nfet); twice
the first cut with the nfet} 250 -190 0 0 0.15 0.15 {}
T {dummy twin on LN} 390 -56 0 0 0.15 0.15 {}
T {pfet dummy twin} 610 -40 0 0 0.15 0.15 {}
T {steers the injection
current to LP while EN} -710 84 0 0 0.15 0.15 {}
T {steering twin} 710 84 0 1 0.15 0.15 {}
T {dumps it to VDD while EN is low:
IP stays near VDD - Vgs, OP and ON
see no step} -450 154 0 0 0.15 0.15 {}
T {dump twin} 450 154 0 1 0.15 0.15 {}
T {injection: 18/0.25, 6.2 uA a side,
mirrors preamp2's diode load, so it keeps
pushing through regeneration (resolve);
conducts whenever the bias is on; 13.5
let a 1 mV input decide wrong at ff_hot} -710 284 0 0 0.15 0.15 {}
T {injection twin} 710 284 0 1 0.15 0.15 {}
T {LP and LN are reset to VDD while EN is low; EQ (from eq_pulse) shorts them from then until a delay after EN rises,
so each decision starts from the latch's own metastable point whatever the last one was,
and unequal loads add no offset. The injection pair conducts all the time; EN only steers its drains,
so OP and ON see no step. LP and LN carry no wire load here: the drawn core carries its own, and comparator_core_sch its estimates.} -880 1080 0 0 0.2 0.2 {}
C {ipin.sym} -1000 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -160 0 0 {name=p9 lab=ENB}
C {ipin.sym} -1000 -120 0 0 {name=p6 lab=EQ}
C {ipin.sym} -1000 -80 0 0 {name=p10 lab=EQB}
