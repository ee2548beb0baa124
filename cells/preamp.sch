v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -620 -440 -300 -440 {}
N -300 -440 -120 -440 {}
N -120 -440 60 -440 {}
N 60 -440 240 -440 {}
N -300 -380 -270 -380 {}
N -300 -410 -300 -440 {}
N -340 -380 -360 -380 {}
N -360 -380 -360 -300 {}
N -300 -350 -300 -240 {}
N -120 -380 -90 -380 {}
N -120 -410 -120 -440 {}
N -160 -380 -180 -380 {}
N -180 -380 -180 -300 {}
N -120 -350 -120 -240 {}
N 60 -380 90 -380 {}
N 60 -410 60 -440 {}
N 20 -380 0 -380 {}
N 0 -380 0 -300 {}
N 60 -350 60 -240 {}
N 240 -380 270 -380 {}
N 240 -410 240 -440 {}
N 200 -380 180 -380 {}
N 180 -380 180 -300 {}
N 240 -350 240 -240 {}
N -620 -300 -360 -300 {}
N -360 -300 -180 -300 {}
N -180 -300 0 -300 {}
N 0 -300 180 -300 {}
N -460 -240 -300 -240 {}
N -300 -240 -120 -240 {}
N -120 -240 0 -240 {}
N 0 -240 60 -240 {}
N 60 -240 240 -240 {}
N 240 -240 460 -240 {}
N -460 -160 -430 -160 {}
N -460 -190 -460 -240 {}
N -500 -160 -620 -160 {}
N 460 -160 430 -160 {}
N 460 -190 460 -240 {}
N 500 -160 620 -160 {}
N -460 -130 -460 -90 {}
N -460 -90 -460 -70 {}
N -460 -70 -460 -40 {}
N -460 -40 -460 10 {}
N 460 -130 460 -90 {}
N 460 -90 460 -70 {}
N 460 -70 460 -40 {}
N 460 -40 460 10 {}
N -460 -90 -620 -90 {}
N 460 -90 620 -90 {}
N -460 40 -430 40 {}
N -500 40 -520 40 {}
N -520 40 -520 -40 {}
N -520 -40 -460 -40 {}
N 460 40 430 40 {}
N 500 40 520 40 {}
N 520 40 520 -40 {}
N 520 -40 460 -40 {}
N -100 40 -130 40 {}
N -100 10 -100 -70 {}
N -100 -70 -460 -70 {}
N -60 40 -30 40 {}
N -30 40 -30 -40 {}
N -30 -40 100 -40 {}
N 100 40 130 40 {}
N 100 10 100 -70 {}
N 100 -70 460 -70 {}
N 60 40 30 40 {}
N 30 40 30 -50 {}
N 30 -50 -100 -50 {}
N -620 150 -460 150 {}
N -460 150 -100 150 {}
N -100 150 100 150 {}
N 100 150 460 150 {}
N -460 70 -460 150 {}
N -100 70 -100 150 {}
N 100 70 100 150 {}
N 460 70 460 150 {}
C {ipin.sym} -620 -160 0 0 {name=p1 lab=INP}
C {ipin.sym} 620 -160 0 1 {name=p2 lab=INN}
C {ipin.sym} -620 -300 0 0 {name=p3 lab=VBP}
C {ipin.sym} -700 -230 0 0 {name=p8 lab=PR}
C {opin.sym} 620 -90 0 0 {name=p4 lab=OP}
C {opin.sym} -620 -90 0 1 {name=p5 lab=ON}
C {iopin.sym} -620 -440 0 1 {name=p6 lab=VDD}
C {iopin.sym} -620 150 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -320 -380 0 0 {name=MTAIL1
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
C {lab_pin.sym} -270 -380 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -140 -380 0 0 {name=MTAIL2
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
C {lab_pin.sym} -90 -380 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 -380 0 0 {name=MTAIL3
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
C {lab_pin.sym} 90 -380 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 220 -380 0 0 {name=MTAIL4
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
C {lab_pin.sym} 270 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 0 -240 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} -480 -160 0 0 {name=MINP
W=96
L=0.18
nf=16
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
C {lab_pin.sym} -430 -160 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -160 0 1 {name=MINN
W=96
L=0.18
nf=16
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
C {lab_pin.sym} 430 -160 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 40 0 0 {name=MLOADN
W=7.5
L=1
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
C {lab_pin.sym} -430 40 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 40 0 1 {name=MLOADP
W=7.5
L=1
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
C {lab_pin.sym} 430 40 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -80 40 0 1 {name=MFBN
W=5.2
L=1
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
C {lab_pin.sym} -130 40 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 40 0 0 {name=MFBP
W=5.2
L=1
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
C {lab_pin.sym} 130 40 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {---------------------------------------------------------------------------
preamp  PMOS-input preamp with diode and cross-coupled loads
---------------------------------------------------------------------------} -620 -620 0 0 0.3 0.3 {}
T {10 uA tail: 4 bias units, 2/0.5; at
7.5 uA the lines settled to 0.38 mV} -290 -356 0 0 0.15 0.15 {}
T {tail unit} -110 -356 0 0 0.15 0.15 {}
T {tail unit} 70 -356 0 0 0.15 0.15 {}
T {tail unit} 250 -356 0 0 0.15 0.15 {}
T {short-L pfet_01v8, well on VDD: |Vt| keeps the
tail's V_SD at CM 0.62 V (sf_cold); W for offset
(2.0 mV of sigma), capped by the lines' 45 Cu} -450 -136 0 0 0.15 0.15 {}
T {pair twin} 450 -136 0 1 0.15 0.15 {}
T {diode load twin} -450 64 0 0 0.15 0.15 {}
T {diode load: L = 1 for area (mismatch)
at a gm well below the pair's; lvt, so
V_GS leaves the pair 0.1 V of V_SD at
CM 0.006 V at fs, 85 C, 1.71 V} 450 64 0 1 0.15 0.15 {}
T {cross-coupled twin} -110 64 0 1 0.15 0.15 {}
T {cross-coupled load: 0.7 of the diode,
lvt as the diode, differential gain about
4; more slows the preamp enough that CL
drifts past 0.2 mV} 110 64 0 0 0.15 0.15 {}
T {OP and ON carry no wire load here: the drawn core carries its own, and comparator_core_sch its estimates.} -620 200 0 0 0.2 0.2 {}
N 820 -70 820 -100 {}
N 820 -10 820 20 {}
N 800 -40 760 -40 {}
N 820 -40 850 -40 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MRST
W=2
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
C {lab_pin.sym} 820 -100 0 1 {name=l201 sig_type=std_logic lab=OP}
C {lab_pin.sym} 820 20 0 1 {name=l202 sig_type=std_logic lab=ON}
C {lab_pin.sym} 760 -40 0 0 {name=l203 sig_type=std_logic lab=PR}
C {lab_pin.sym} 850 -40 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {output reset: shorts OP to ON from EN
falling until the delayed EN falls, so a
decision leaves no memory in the stage;
W = 2 leaves under 0.1 mV of a saturated
output by the end of the pulse at fs_cold;
its release charge lands on both outputs alike} 840 -130 0 0 0.15 0.15 {}
N -200 -180 -200 -200 {}
N -200 -120 -200 -100 {}
N -240 -150 -260 -150 {}
N -200 -150 -170 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} -220 -150 0 0 {name=MNEP
W=48
L=0.18
nf=8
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
C {lab_pin.sym} -200 -200 0 1 {name=l3P1 sig_type=std_logic lab=OP}
C {lab_pin.sym} -200 -100 0 1 {name=l3P2 sig_type=std_logic lab=OP}
C {lab_pin.sym} -260 -150 0 0 {name=l3P3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -170 -150 0 1 {name=l3P4 sig_type=std_logic lab=VDD}
N 200 -180 200 -200 {}
N 200 -120 200 -100 {}
N 240 -150 260 -150 {}
N 200 -150 170 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 1 {name=MNEN
W=48
L=0.18
nf=8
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
C {lab_pin.sym} 200 -200 0 0 {name=l3N1 sig_type=std_logic lab=ON}
C {lab_pin.sym} 200 -100 0 0 {name=l3N2 sig_type=std_logic lab=ON}
C {lab_pin.sym} 260 -150 0 1 {name=l3N3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 170 -150 0 0 {name=l3N4 sig_type=std_logic lab=VDD}
T {neutralizers: half the pair's width,
source and drain on the other line's
output, off, so their two overlaps
cancel the pair's gate-drain overlap
at every corner; 2 x 2 um MIMs were
larger than that and carried the
outputs' creep onto the lines} -90 -240 0 0 0.12 0.12 {}
