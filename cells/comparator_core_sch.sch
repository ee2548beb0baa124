v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 400 -240 400 {}
N -300 440 -240 440 {}
N -200 -30 -100 -30 {}
N -200 -10 -100 -10 {}
N -200 10 -100 10 {}
N 100 -30 140 -30 {}
N 140 -30 300 -30 {}
N 100 -10 260 -10 {}
N 260 -10 300 -10 {}
N 500 -30 540 -30 {}
N 540 -30 660 -30 {}
N 660 -30 700 -30 {}
N 500 -10 660 -10 {}
N 660 -10 680 -10 {}
N 680 -10 700 -10 {}
N 660 -30 660 -120 {}
N 660 -120 1000 -120 {}
N 680 -10 680 -100 {}
N 680 -100 1000 -100 {}
N 900 -30 1000 -30 {}
N 900 -10 1000 -10 {}
N -300 300 280 300 {}
N 280 300 680 300 {}
N 280 300 280 10 {}
N 280 10 300 10 {}
N 680 300 680 10 {}
N 680 10 700 10 {}
N 500 10 520 10 {}
N 520 10 520 340 {}
N 520 340 1000 340 {}
N 140 80 140 -30 {}
N 140 140 140 160 {}
N 260 80 260 -10 {}
N 260 140 260 160 {}
N 540 80 540 -30 {}
N 540 140 540 160 {}
N 600 80 600 -10 {}
N 600 140 600 160 {}
C {ipin.sym} -200 -30 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -10 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 10 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 300 0 0 {name=p4 lab=EN}
C {opin.sym} 1000 -120 0 0 {name=p5 lab=LP}
C {opin.sym} 1000 -100 0 0 {name=p6 lab=LN}
C {opin.sym} 1000 340 0 0 {name=p7 lab=EQ}
C {opin.sym} 1000 -30 0 0 {name=p8 lab=DOUT}
C {opin.sym} 1000 -10 0 0 {name=p9 lab=DOUTB}
C {iopin.sym} -300 400 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 440 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} -240 400 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 440 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {preamp.sym} 0 0 0 0 {name=xpre}
C {lab_pin.sym} -40 -70 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 70 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {eq_latch.sym} 400 0 0 0 {name=xlat}
C {lab_pin.sym} 360 -70 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 70 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sr_stage.sym} 800 0 0 0 {name=xsr}
C {lab_pin.sym} 760 -70 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 -30 0 0 {name=l9 sig_type=std_logic lab=OP}
C {lab_wire.sym} 200 -10 0 0 {name=l10 sig_type=std_logic lab=ON}
C {capa.sym} 140 110 0 0 {name=CWOP
m=1
value=38.5f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 140 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {capa.sym} 260 110 0 0 {name=CWON
m=1
value=39.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 260 160 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {capa.sym} 540 110 0 0 {name=CWLP
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 540 160 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {capa.sym} 600 110 0 0 {name=CWLN
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 160 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {---------------------------------------------------------------------------
comparator_core_sch  schematic twin of the comparator core
---------------------------------------------------------------------------} -300 -320 0 0 0.3 0.3 {}
T {CWOP: wire estimate, OP to latch, from the drawn core's extraction} -300 200 0 0 0.15 0.15 {}
T {CWON: wire estimate, ON to latch} -300 218 0 0 0.15 0.15 {}
T {CWLP: wire estimate, LP} -300 236 0 0 0.15 0.15 {}
T {CWLN: wire estimate, LN} -300 254 0 0 0.15 0.15 {}
