v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 480 1620 480 {}
N -900 880 1620 880 {}
N -740 560 -710 560 {}
N -740 700 -710 700 {}
N -740 530 -740 480 {}
N -740 730 -740 880 {}
N -740 590 -740 630 {}
N -740 630 -740 670 {}
N -780 560 -800 560 {}
N -800 560 -800 630 {}
N -800 630 -800 700 {}
N -800 700 -780 700 {}
N -520 560 -490 560 {}
N -520 700 -490 700 {}
N -520 530 -520 480 {}
N -520 730 -520 880 {}
N -520 590 -520 630 {}
N -520 630 -520 670 {}
N -560 560 -580 560 {}
N -580 560 -580 630 {}
N -580 630 -580 700 {}
N -580 700 -560 700 {}
N -740 630 -580 630 {}
N -300 560 -270 560 {}
N -300 700 -270 700 {}
N -300 530 -300 480 {}
N -300 730 -300 880 {}
N -300 590 -300 630 {}
N -300 630 -300 670 {}
N -340 560 -360 560 {}
N -360 560 -360 630 {}
N -360 630 -360 700 {}
N -360 700 -340 700 {}
N -520 630 -360 630 {}
N -80 560 -50 560 {}
N -80 700 -50 700 {}
N -80 530 -80 480 {}
N -80 730 -80 880 {}
N -80 590 -80 630 {}
N -80 630 -80 670 {}
N -120 560 -140 560 {}
N -140 560 -140 630 {}
N -140 630 -140 700 {}
N -140 700 -120 700 {}
N -300 630 -140 630 {}
N 140 560 170 560 {}
N 140 700 170 700 {}
N 140 530 140 480 {}
N 140 730 140 880 {}
N 140 590 140 630 {}
N 140 630 140 670 {}
N 100 560 80 560 {}
N 80 560 80 630 {}
N 80 630 80 700 {}
N 80 700 100 700 {}
N -80 630 80 630 {}
N 360 560 390 560 {}
N 360 700 390 700 {}
N 360 530 360 480 {}
N 360 730 360 880 {}
N 360 590 360 630 {}
N 360 630 360 670 {}
N 320 560 300 560 {}
N 300 560 300 630 {}
N 300 630 300 700 {}
N 300 700 320 700 {}
N 140 630 300 630 {}
N -800 700 -800 940 {}
N -900 940 -800 940 {}
N 620 560 650 560 {}
N 820 560 850 560 {}
N 620 700 650 700 {}
N 620 820 650 820 {}
N 620 530 620 480 {}
N 820 530 820 480 {}
N 620 590 620 630 {}
N 620 630 620 670 {}
N 820 590 820 630 {}
N 620 630 820 630 {}
N 820 630 900 630 {}
N 620 730 620 790 {}
N 620 850 620 880 {}
N 580 560 560 560 {}
N 560 560 560 700 {}
N 560 700 580 700 {}
N 560 700 560 940 {}
N -800 940 560 940 {}
N 360 630 500 630 {}
N 500 630 500 820 {}
N 500 820 580 820 {}
N 500 630 500 520 {}
N 500 520 760 520 {}
N 760 520 760 560 {}
N 760 560 780 560 {}
N 1060 560 1090 560 {}
N 1060 700 1090 700 {}
N 1060 530 1060 480 {}
N 1060 730 1060 880 {}
N 1060 590 1060 670 {}
N 1020 560 1000 560 {}
N 1000 560 1000 700 {}
N 1000 700 1020 700 {}
N 1000 700 1000 940 {}
N 560 940 1000 940 {}
N 1060 630 1640 630 {}
N 300 700 300 1000 {}
N 300 1000 1400 1000 {}
N 1400 1000 1400 820 {}
N 1300 760 1330 760 {}
N 1260 760 1240 760 {}
N 1500 760 1530 760 {}
N 1460 760 1440 760 {}
N 1300 730 1300 700 {}
N 1300 700 1400 700 {}
N 1400 700 1500 700 {}
N 1500 700 1500 730 {}
N 1300 790 1300 820 {}
N 1300 820 1400 820 {}
N 1400 820 1500 820 {}
N 1500 820 1500 790 {}
N 1700 560 1730 560 {}
N 1700 680 1730 680 {}
N 1700 820 1730 820 {}
N 1900 820 1930 820 {}
N 1700 530 1700 480 {}
N 1700 590 1700 650 {}
N 1700 710 1700 760 {}
N 1700 760 1700 790 {}
N 1700 760 1900 760 {}
N 1900 760 1900 790 {}
N 1900 760 1980 760 {}
N 1700 850 1700 880 {}
N 1900 850 1900 880 {}
N 1620 480 1700 480 {}
N 1620 880 1900 880 {}
N 1660 560 1640 560 {}
N 1640 560 1640 630 {}
N 1640 630 1640 820 {}
N 1640 820 1660 820 {}
N 1640 630 1640 630 {}
N 1500 700 1600 700 {}
N 1600 700 1600 680 {}
N 1600 680 1660 680 {}
N 1860 820 1840 820 {}
N 1840 820 1840 740 {}
N 1840 740 1600 740 {}
N 1600 740 1600 700 {}
N 2220 560 2250 560 {}
N 2220 680 2250 680 {}
N 2220 820 2250 820 {}
N 2420 820 2450 820 {}
N 2220 590 2220 650 {}
N 2220 710 2220 760 {}
N 2220 760 2220 790 {}
N 2220 760 2420 760 {}
N 2420 760 2420 790 {}
N 2420 760 2500 760 {}
N 2220 850 2220 880 {}
N 2420 850 2420 880 {}
N 2220 880 2420 880 {}
N 2200 480 2220 480 {}
N 2220 480 2220 530 {}
N 2180 560 2160 560 {}
N 2160 560 2160 820 {}
N 2160 820 2180 820 {}
N 2160 630 2120 630 {}
N 2180 680 2120 680 {}
N 2380 820 2360 820 {}
C {ipin.sym} -900 940 0 0 {name=p3 lab=EN}
C {opin.sym} 900 630 0 0 {name=p6 lab=EQ}
C {iopin.sym} -900 480 0 1 {name=p7 lab=VDD}
C {iopin.sym} -900 880 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -760 560 0 0 {name=MPDLY1
W=0.42
L=0.8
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
C {lab_pin.sym} -710 560 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -760 700 0 0 {name=MNDLY1
W=0.42
L=0.8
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
C {lab_pin.sym} -710 700 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -540 560 0 0 {name=MPDLY2
W=0.42
L=0.8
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
C {lab_pin.sym} -490 560 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -540 700 0 0 {name=MNDLY2
W=0.42
L=0.8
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
C {lab_pin.sym} -490 700 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -650 630 0 0 {name=l45 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} -320 560 0 0 {name=MPDLY3
W=0.42
L=0.8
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
C {lab_pin.sym} -270 560 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -320 700 0 0 {name=MNDLY3
W=0.42
L=0.8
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
C {lab_pin.sym} -270 700 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -430 630 0 0 {name=l48 sig_type=std_logic lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} -100 560 0 0 {name=MPDLY4
W=0.42
L=0.8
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
C {lab_pin.sym} -50 560 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 700 0 0 {name=MNDLY4
W=0.42
L=0.8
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
C {lab_pin.sym} -50 700 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -210 630 0 0 {name=l51 sig_type=std_logic lab=D3}
C {sky130_fd_pr/pfet_01v8.sym} 120 560 0 0 {name=MPDLY5
W=1.68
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
C {lab_pin.sym} 170 560 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 120 700 0 0 {name=MNDLY5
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
C {lab_pin.sym} 170 700 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 10 630 0 0 {name=l54 sig_type=std_logic lab=D4}
C {sky130_fd_pr/pfet_01v8.sym} 340 560 0 0 {name=MPDLY6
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
C {lab_pin.sym} 390 560 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 700 0 0 {name=MNDLY6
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
C {lab_pin.sym} 390 700 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 230 630 0 0 {name=l57 sig_type=std_logic lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MPAEQ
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
C {lab_pin.sym} 650 560 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=MPBEQ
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
C {lab_pin.sym} 850 560 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNAEQ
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
C {lab_pin.sym} 650 700 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 820 0 0 {name=MNBEQ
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
C {lab_pin.sym} 650 820 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 620 760 0 0 {name=l62 sig_type=std_logic lab=EQ_mid}
C {lab_wire.sym} -500 940 0 0 {name=l63 sig_type=std_logic lab=EN}
C {lab_wire.sym} 500 580 0 0 {name=l64 sig_type=std_logic lab=D}
C {sky130_fd_pr/pfet_01v8.sym} 1040 560 0 0 {name=MPENB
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
C {lab_pin.sym} 1090 560 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 700 0 0 {name=MNENB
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
C {lab_pin.sym} 1090 700 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1200 630 0 0 {name=l67 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 800 1000 0 0 {name=l68 sig_type=std_logic lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=MSKN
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
C {lab_pin.sym} 1330 760 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 760 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 760 2 1 {name=MSKP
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
C {lab_pin.sym} 1530 760 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 760 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 700 0 0 {name=l73 sig_type=std_logic lab=DBS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 560 0 0 {name=MPAEQB
W=5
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
C {lab_pin.sym} 1730 560 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 680 0 0 {name=MPBEQB
W=5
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
C {lab_pin.sym} 1730 680 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 820 0 0 {name=MNAEQB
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
C {lab_pin.sym} 1730 820 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 820 0 0 {name=MNBEQB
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
C {lab_pin.sym} 1930 820 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1700 604 0 0 {name=l78 sig_type=std_logic lab=EQB_mid}
C {opin.sym} 1980 760 0 0 {name=p9 lab=EQB}
T {delay: L = 0.8 sets
the EQ length with the
drawn row's 2.5 fF a node} -730 584 0 0 0.15 0.15 {}
T {delay: L = 0.8 sets
the EQ length} -730 724 0 0 0.15 0.15 {}
T {delay stage} -510 584 0 0 0.15 0.15 {}
T {delay stage} -510 724 0 0 0.15 0.15 {}
T {delay stage} -290 584 0 0 0.15 0.15 {}
T {delay stage} -290 724 0 0 0.15 0.15 {}
T {delay stage} -70 584 0 0 0.15 0.15 {}
T {delay stage} -70 724 0 0 0.15 0.15 {}
T {DB = delayed EN
inverted, sharp edge} 150 584 0 0 0.15 0.15 {}
T {DB = delayed EN
inverted, sharp edge} 150 724 0 0 0.15 0.15 {}
T {D = delayed EN} 370 584 0 0 0.15 0.15 {}
T {D = delayed EN} 370 724 0 0 0.15 0.15 {}
T {EQ = not (EN and
delayed EN): on while
EN is low} 630 584 0 0 0.15 0.15 {}
T {EQ = not (EN and
delayed EN)} 830 584 0 0 0.15 0.15 {}
T {EQ = not (EN and
delayed EN)} 630 724 0 0 0.15 0.15 {}
T {EQ = not (EN and
delayed EN)} 630 780 0 0 0.15 0.15 {}
T {EN inverted for the
dump switches} 1070 584 0 0 0.15 0.15 {}
T {EN inverted for the
dump switches} 1070 724 0 0 0.15 0.15 {}
T {always-on pass gate:
delays DB as DLY6
delays D} 1310 704 0 0 0.15 0.15 {}
T {pass gate twin} 1510 800 0 0 0.15 0.15 {}
T {EQB = EN and delayed EN; 5 um series
pfets make EQB rise as fast as EQ falls,
so the equalizer's nfet and pfet let go
together (release residue)} 1710 584 0 0 0.15 0.15 {}
T {EQB NOR pfet twin} 1710 704 0 0 0.15 0.15 {}
T {same depth from
DB as EQ} 1710 770 0 0 0.15 0.15 {}
T {same depth from
DB as EQ} 1910 770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 560 0 0 {name=MPAPR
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
C {lab_pin.sym} 2250 560 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 680 0 0 {name=MPBPR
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
C {lab_pin.sym} 2250 680 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 820 0 0 {name=MNAPR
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
C {lab_pin.sym} 2250 820 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 820 0 0 {name=MNBPR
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
C {lab_pin.sym} 2450 820 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2220 624 0 0 {name=l105 sig_type=std_logic lab=PR_mid}
C {opin.sym} 2500 760 0 0 {name=p10 lab=PR}
C {lab_pin.sym} 2220 480 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 880 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 630 0 0 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 680 0 0 {name=l110 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2360 820 0 0 {name=l111 sig_type=std_logic lab=DB}
T {PR = EN low and D still high:
a pulse from EN falling until
the delayed EN falls} 2230 584 0 0 0.15 0.15 {}
T {PR NOR pfet twin} 2230 704 0 0 0.15 0.15 {}
T {PR NOR nfets: minimum width;
PR drives the two stages' resets} 2260 900 0 0 0.15 0.15 {}
C {capa.sym} -900 1150 0 0 {name=CWD1
m=1
value=2.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -900 1120 0 0 {name=l116 sig_type=std_logic lab=D1}
C {lab_pin.sym} -900 1180 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {capa.sym} -780 1150 0 0 {name=CWD2
m=1
value=2.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -780 1120 0 0 {name=l118 sig_type=std_logic lab=D2}
C {lab_pin.sym} -780 1180 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {capa.sym} -660 1150 0 0 {name=CWD3
m=1
value=2.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -660 1120 0 0 {name=l120 sig_type=std_logic lab=D3}
C {lab_pin.sym} -660 1180 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {capa.sym} -540 1150 0 0 {name=CWD4
m=1
value=2.1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -540 1120 0 0 {name=l122 sig_type=std_logic lab=D4}
C {lab_pin.sym} -540 1180 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {capa.sym} -420 1150 0 0 {name=CWDB
m=1
value=4.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -420 1120 0 0 {name=l124 sig_type=std_logic lab=DB}
C {lab_pin.sym} -420 1180 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {capa.sym} -300 1150 0 0 {name=CWDBS
m=1
value=3.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -300 1120 0 0 {name=l126 sig_type=std_logic lab=DBS}
C {lab_pin.sym} -300 1180 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {capa.sym} -180 1150 0 0 {name=CWD
m=1
value=2.7f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -180 1120 0 0 {name=l128 sig_type=std_logic lab=D}
C {lab_pin.sym} -180 1180 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {capa.sym} -60 1150 0 0 {name=CWEQ
m=1
value=11.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} -60 1120 0 0 {name=l130 sig_type=std_logic lab=EQ}
C {lab_pin.sym} -60 1180 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {capa.sym} 60 1150 0 0 {name=CWEQB
m=1
value=19.6f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 60 1120 0 0 {name=l132 sig_type=std_logic lab=EQB}
C {lab_pin.sym} 60 1180 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {capa.sym} 180 1150 0 0 {name=CWENB
m=1
value=8.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 180 1120 0 0 {name=l134 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 1180 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {capa.sym} 300 1150 0 0 {name=CWPR
m=1
value=14.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 300 1120 0 0 {name=l136 sig_type=std_logic lab=PR}
C {lab_pin.sym} 300 1180 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {CW*: wire estimates of the drawn logic row and its lines to the latch block, from the drawn core's extraction;
the delay chain's L = 0.8 is set for these loads} -920 1210 0 0 0.15 0.15 {}
C {opin.sym} 1240 630 0 0 {name=p11 lab=ENB}
T {---------------------------------------------------------------------------
eq_pulse  EQ pulse, its complement and the stages' reset
---------------------------------------------------------------------------} -880 380 0 0 0.3 0.3 {}
T {EQ is high while EN is low and for the chain's delay after EN rises; EQB is its complement with the same
depth from EN; ENB steers the latch's injection nodes; PR resets the preamp and preamp2 outputs from EN
falling until the delayed EN falls.} -880 1000 0 0 0.2 0.2 {}
