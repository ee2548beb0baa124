v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -720 -300 -600 -300 {}
N -600 -300 -280 -300 {}
N -280 -300 120 -300 {}
N 120 -300 360 -300 {}
N -600 -200 -570 -200 {}
N -600 -230 -600 -300 {}
N -600 -60 -570 -60 {}
N -600 -30 -600 0 {}
N -600 0 -720 0 {}
N -600 -170 -600 -130 {}
N -600 -130 -600 -90 {}
N -640 -200 -640 -130 {}
N -640 -130 -640 -60 {}
N -640 -60 -640 60 {}
N -720 -130 -640 -130 {}
N -600 -130 -540 -130 {}
N -540 -130 -540 80 {}
N -280 -240 -250 -240 {}
N -280 -270 -280 -300 {}
N -320 -240 -340 -240 {}
N -340 -240 -340 -180 {}
N -340 -180 -280 -180 {}
N -280 -210 -280 -180 {}
N -280 -180 -280 -100 {}
N -280 -100 -280 -70 {}
N -280 -100 -80 -100 {}
N -80 -100 -80 -70 {}
N -280 -40 -250 -40 {}
N -320 -40 -340 -40 {}
N -340 -40 -340 80 {}
N -80 -40 -50 -40 {}
N -120 -40 -140 -40 {}
N -140 -40 -140 60 {}
N -280 -10 -280 20 {}
N -280 20 -80 20 {}
N -80 20 -80 -10 {}
N 120 -240 150 -240 {}
N 120 -270 120 -300 {}
N 80 -240 60 -240 {}
N 60 -240 60 60 {}
N 120 -210 120 -150 {}
N 120 -150 360 -150 {}
N 360 -150 700 -150 {}
N 360 -240 330 -240 {}
N 360 -270 360 -300 {}
N 400 -240 420 -240 {}
N 420 -240 420 -180 {}
N 420 -180 360 -180 {}
N 360 -210 360 -180 {}
N 360 -180 360 -150 {}
N 360 -150 360 -100 {}
N 360 -100 360 -70 {}
N 360 -100 580 -100 {}
N 580 -100 580 -70 {}
N 360 -40 390 -40 {}
N 320 -40 300 -40 {}
N 300 -40 300 60 {}
N 580 -40 610 -40 {}
N 540 -40 520 -40 {}
N 520 -40 520 80 {}
N 360 -10 360 20 {}
N 360 20 580 20 {}
N 580 20 580 -10 {}
N -80 20 100 20 {}
N 100 20 360 20 {}
N 100 20 100 140 {}
N -640 60 -140 60 {}
N -140 60 60 60 {}
N 60 60 300 60 {}
N -540 80 -340 80 {}
N -340 80 520 80 {}
C {ipin.sym} 100 140 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -720 -130 0 0 {name=p2 lab=RUN}
C {opin.sym} 700 -150 0 0 {name=p3 lab=VBP}
C {iopin.sym} -720 -300 0 1 {name=p4 lab=VDD}
C {iopin.sym} -720 0 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -620 -200 0 0 {name=MPRUN
W=0.84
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
C {lab_pin.sym} -570 -200 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -620 -60 0 0 {name=MNRUN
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
C {lab_pin.sym} -570 -60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -560 -130 0 0 {name=l3 sig_type=std_logic lab=RUNB}
C {sky130_fd_pr/pfet_01v8.sym} -300 -240 0 0 {name=MPARK
W=2
L=0.5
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
C {lab_pin.sym} -250 -240 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -180 -100 0 0 {name=l5 sig_type=std_logic lab=PARK}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MPARKN
W=1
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
C {lab_pin.sym} -250 -40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -40 2 1 {name=MPARKP
W=1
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
C {lab_pin.sym} -50 -40 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -240 0 0 {name=MOFF
W=1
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
C {lab_pin.sym} 150 -240 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 -240 0 1 {name=MDIODE
W=2
L=0.5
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
C {lab_pin.sym} 330 -240 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 -40 0 0 {name=MONN
W=1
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
C {lab_pin.sym} 390 -40 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -40 2 1 {name=MONP
W=1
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
C {lab_pin.sym} 610 -40 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 200 20 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_wire.sym} -400 60 0 0 {name=l13 sig_type=std_logic lab=RUN}
C {lab_wire.sym} -400 80 0 0 {name=l14 sig_type=std_logic lab=RUNB}
T {---------------------------------------------------------------------------
bias  preamp tail bias with RUN gating
---------------------------------------------------------------------------} -720 -520 0 0 0.3 0.3 {}
T {RUNB for the
steering switches} -590 -176 0 0 0.15 0.15 {}
T {RUNB for the
steering switches} -590 -36 0 0 0.15 0.15 {}
T {parking diode, same unit: IBIAS
keeps its level while RUN is low} -270 -216 0 0 0.15 0.15 {}
T {IBIAS to parking diode
while RUN is low} -270 -16 0 0 0.15 0.15 {}
T {IBIAS to parking diode
while RUN is low} -70 0 0 0 0.15 0.15 {}
T {VBP to VDD: tail off
while RUN is low} 130 -216 0 0 0.15 0.15 {}
T {tail unit, 2/0.5; the preamp repeats
it 4 times, preamp2 twice; L = 0.5 keeps
VBP's gate load small, so a line step's
kick through the tails' C_gd dies out
in a few ns (rl_settle)} 350 -216 0 1 0.15 0.15 {}
T {IBIAS to VBP while RUN;
2.5 uA only} 370 -16 0 0 0.15 0.15 {}
T {IBIAS to VBP while RUN} 590 0 0 0 0.15 0.15 {}
T {IBIAS is steered to a parking diode of the same size while RUN is low, so the IBIAS wire keeps
its level and the tail settles in a few C/gm after RUN rises instead of slewing the wire.} -720 200 0 0 0.2 0.2 {}
