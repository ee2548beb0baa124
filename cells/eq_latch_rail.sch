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
N -720 -320 -720 30 {}
N 720 -500 720 -320 {}
N 720 -320 720 30 {}
N -720 -320 -900 -320 {}
N 720 -320 900 -320 {}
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
T {injection-node equalizer, as in eq_latch: IP and IN joined
through two series 0.42/0.15 while EN is low} -170 320 0 0 0.12 0.12 {}
T {---------------------------------------------------------------------------
eq_latch_rail  rail-precharged twin of eq_latch, no equalizer (datasheet only)
---------------------------------------------------------------------------} -880 -860 0 0 0.3 0.3 {}
T {precharge to VDD while EN is low, the twin's start:
0.42/0.15 charges 30 fF in under 1 ns of the 12.5 ns
low phase; VDD, not VSS, since the NMOS pair sits on
the EN tail, off while EN is low, and the PMOS pair
is then held off, so the precharge draws no current} -770 -536 0 0 0.15 0.15 {}
T {precharge twin on LN} 770 -536 0 1 0.15 0.15 {}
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
conducts whenever the bias is on} -710 284 0 0 0.15 0.15 {}
T {injection twin} 710 284 0 1 0.15 0.15 {}
C {ipin.sym} -1000 -200 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -160 0 0 {name=p9 lab=ENB}
C {ipin.sym} -1000 -120 0 0 {name=p6 lab=EQ}
C {ipin.sym} -1000 -80 0 0 {name=p10 lab=EQB}
T {The rail-precharged twin of eq_latch, for the datasheet's comparison; it is not part of the column.
Every device of eq_latch is here with its size except the equalizer and its four dummies: LP and LN are
precharged to VDD while EN is low and regenerate from there as soon as EN rises, so a decision starts at
the rail, off the latch's metastable line when the loads differ. The ports are those of eq_latch, so the
twin takes its place beside the same eq_pulse; EQ and EQB reach no device here. The injection pair
conducts all the time; EN only steers its drains, so OP and ON see no step. LP and LN carry no wire load here: the drawn core carries its own, and comparator_core_sch its estimates.} -880 500 0 0 0.2 0.2 {}
