v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -480 -240 -480 {}
N -240 -480 -240 -400 {}
N -240 -400 20 -400 {}
N 20 -400 220 -400 {}
N 220 -400 520 -400 {}
N 520 -400 720 -400 {}
N -240 -400 -240 0 {}
N -240 0 20 0 {}
N 20 0 220 0 {}
N 220 0 520 0 {}
N 520 0 720 0 {}
N -300 520 520 520 {}
N -300 -420 -200 -420 {}
N -200 -420 -200 -100 {}
N -200 -100 -200 350 {}
N -300 420 -160 420 {}
N -160 420 -160 300 {}
N -160 300 -160 -20 {}
N -160 -20 -160 -50 {}
N -300 460 -120 460 {}
N -120 460 -120 200 {}
N -120 200 -120 80 {}
N -120 80 -120 -200 {}
N -120 -200 -120 -320 {}
N 20 -320 50 -320 {}
N 220 -320 250 -320 {}
N 20 -200 50 -200 {}
N 20 -100 50 -100 {}
N 20 -350 20 -400 {}
N 220 -350 220 -400 {}
N 20 -290 20 -260 {}
N 20 -260 20 -230 {}
N 220 -290 220 -260 {}
N 220 -260 20 -260 {}
N 20 -170 20 -130 {}
N -20 -320 -120 -320 {}
N -20 -200 -120 -200 {}
N 20 80 50 80 {}
N 220 80 250 80 {}
N 20 200 50 200 {}
N 20 300 50 300 {}
N 20 50 20 0 {}
N 220 50 220 0 {}
N 20 110 20 140 {}
N 20 140 20 170 {}
N 220 110 220 140 {}
N 220 140 20 140 {}
N 20 230 20 270 {}
N -20 80 -120 80 {}
N -20 200 -120 200 {}
N -20 -100 -200 -100 {}
N 20 -70 20 -50 {}
N 20 -50 -160 -50 {}
N -20 300 -160 300 {}
N 20 330 20 350 {}
N 20 350 -200 350 {}
N 180 -320 160 -320 {}
N 160 -320 160 -440 {}
N 160 -440 -200 -440 {}
N -200 -440 -200 -420 {}
N 180 80 160 80 {}
N 160 80 160 -20 {}
N 160 -20 -160 -20 {}
N 520 -320 550 -320 {}
N 720 -320 750 -320 {}
N 520 -200 550 -200 {}
N 520 -100 550 -100 {}
N 520 -350 520 -400 {}
N 720 -350 720 -400 {}
N 520 -290 520 -260 {}
N 520 -260 520 -230 {}
N 720 -290 720 -260 {}
N 720 -260 520 -260 {}
N 520 -170 520 -130 {}
N 480 -320 460 -320 {}
N 460 -320 460 -260 {}
N 460 -260 460 -200 {}
N 460 -200 480 -200 {}
N 220 -260 400 -260 {}
N 400 -260 400 -240 {}
N 400 -240 460 -240 {}
N 520 80 550 80 {}
N 720 80 750 80 {}
N 520 200 550 200 {}
N 520 300 550 300 {}
N 520 50 520 0 {}
N 720 50 720 0 {}
N 520 110 520 140 {}
N 520 140 520 170 {}
N 720 110 720 140 {}
N 720 140 520 140 {}
N 520 230 520 270 {}
N 480 80 460 80 {}
N 460 80 460 140 {}
N 460 140 460 200 {}
N 460 200 480 200 {}
N 220 140 400 140 {}
N 400 140 400 160 {}
N 400 160 460 160 {}
N 520 -70 520 -30 {}
N 520 330 520 520 {}
N 720 -260 800 -260 {}
N 800 -260 960 -260 {}
N 720 140 840 140 {}
N 840 140 960 140 {}
N 480 -100 440 -100 {}
N 440 -100 440 -40 {}
N 440 -40 840 -40 {}
N 840 -40 840 140 {}
N 680 -320 640 -320 {}
N 640 -320 640 -240 {}
N 640 -240 840 -240 {}
N 840 -240 840 -40 {}
N 480 300 440 300 {}
N 440 300 440 360 {}
N 440 360 800 360 {}
N 800 360 800 20 {}
N 800 20 800 -260 {}
N 680 80 640 80 {}
N 640 80 640 20 {}
N 640 20 800 20 {}
C {ipin.sym} -300 -420 0 0 {name=p1 lab=LP}
C {ipin.sym} -300 420 0 0 {name=p2 lab=LN}
C {ipin.sym} -300 460 0 0 {name=p3 lab=EN}
C {opin.sym} 960 -260 0 0 {name=p4 lab=DOUT}
C {opin.sym} 960 140 0 0 {name=p5 lab=DOUTB}
C {iopin.sym} -300 -480 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 520 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MHOLDP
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
C {lab_pin.sym} 50 -320 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MPULP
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
C {lab_pin.sym} 250 -320 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MGATP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 50 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MDETP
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 50 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MHOLDN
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
C {lab_pin.sym} 50 80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=MPULN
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
C {lab_pin.sym} 250 80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MGATN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 50 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MDETN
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 50 300 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 250 0 0 {name=l10 sig_type=std_logic lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 500 -320 0 0 {name=MPAQ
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
C {lab_pin.sym} 550 -320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -320 0 0 {name=MPBQ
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
C {lab_pin.sym} 750 -320 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MNAQ
W=1.26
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
C {lab_pin.sym} 550 -200 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNBQ
W=1.26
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
C {lab_pin.sym} 550 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 520 -150 0 0 {name=l15 sig_type=std_logic lab=Q_mid}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MPAQB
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
C {lab_pin.sym} 550 80 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=MPBQB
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
C {lab_pin.sym} 750 80 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNAQB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 550 200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MNBQB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 550 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 520 250 0 0 {name=l20 sig_type=std_logic lab=QB_mid}
C {lab_pin.sym} 520 -30 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -260 0 0 {name=l22 sig_type=std_logic lab=SETB}
C {lab_wire.sym} 300 140 0 0 {name=l23 sig_type=std_logic lab=RSTB}
T {---------------------------------------------------------------------------
sr_stage  set-reset output stage
---------------------------------------------------------------------------} -300 -620 0 0 0.3 0.3 {}
T {holds SETB high while
EN is low} 30 -296 0 0 0.15 0.15 {}
T {holds SETB high until LP
rises; off once set} 230 -296 0 0 0.15 0.15 {}
T {set only while EN; 0.84 wide,
as the detector} 30 -176 0 0 0.15 0.15 {}
T {differential detector: on only
when LP is a Vt above LN,
off at any common mode; 0.84
wide, as SETB's pull-down sets
the last 0.1 ns of the resolve time} 30 -76 0 0 0.15 0.15 {}
T {hold twin} 30 104 0 0 0.15 0.15 {}
T {pull-up twin} 230 104 0 0 0.15 0.15 {}
T {reset only while EN} 30 224 0 0 0.15 0.15 {}
T {detector twin} 30 324 0 0 0.15 0.15 {}
T {output NAND latch} 530 -296 0 0 0.15 0.15 {}
T {output NAND latch} 730 -296 0 0 0.15 0.15 {}
T {stronger pull-down:
powers up with DOUT low} 530 -176 0 0 0.15 0.15 {}
T {stronger pull-down:
powers up with DOUT low} 530 -76 0 0 0.15 0.15 {}
T {output NAND latch twin} 530 104 0 0 0.15 0.15 {}
T {output NAND latch twin} 730 104 0 0 0.15 0.15 {}
T {output NAND latch twin} 530 224 0 0 0.15 0.15 {}
T {output NAND latch twin} 530 324 0 0 0.15 0.15 {}
T {The detectors see LP - LN, not a level: the equalized pair, at any common mode, sets nothing.} -300 600 0 0 0.2 0.2 {}
C {capa.sym} -300 700 0 0 {name=CWSETB
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -300 670 0 0 {name=l24 sig_type=std_logic lab=SETB}
C {lab_pin.sym} -300 730 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} -180 700 0 0 {name=CWRSTB
m=1
value=7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -180 670 0 0 {name=l26 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} -180 730 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} -60 700 0 0 {name=CWDOUT
m=1
value=3.8f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -60 670 0 0 {name=l28 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} -60 730 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {capa.sym} 60 700 0 0 {name=CWDOUTB
m=1
value=3.7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 60 670 0 0 {name=l30 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 60 730 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {CW*: wire estimates of the drawn core, from its extraction} -320 760 0 0 0.15 0.15 {}
