v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 480 -240 480 {}
N -300 520 -240 520 {}
N -200 -40 -100 -40 {}
N -200 -20 -100 -20 {}
N -200 0 -100 0 {}
N 300 0 280 0 {}
N 100 -40 160 -40 {}
N 160 -40 300 -40 {}
N 100 -20 220 -20 {}
N 220 -20 300 -20 {}
N 500 -40 560 -40 {}
N 560 -40 700 -40 {}
N 500 -20 600 -20 {}
N 600 -20 700 -20 {}
N 900 -40 960 -40 {}
N 960 -40 1100 -40 {}
N 900 -20 1000 -20 {}
N 1000 -20 1100 -20 {}
N 960 -40 960 -120 {}
N 960 -120 1400 -120 {}
N 1000 -20 1000 -100 {}
N 1000 -100 1400 -100 {}
N 1300 -40 1400 -40 {}
N 1300 -20 1400 -20 {}
N -200 260 300 260 {}
N 700 0 680 0 {}
N 1100 0 1080 0 {}
N 500 260 620 260 {}
N 620 260 620 40 {}
N 620 40 700 40 {}
N 620 260 620 400 {}
N 620 400 1400 400 {}
N 500 280 640 280 {}
N 640 280 640 60 {}
N 640 60 700 60 {}
N 500 300 660 300 {}
N 660 300 660 20 {}
N 660 20 700 20 {}
N 500 320 540 320 {}
N -100 20 -120 20 {}
N 300 20 280 20 {}
N 160 -40 160 80 {}
N 160 140 160 160 {}
N 220 -20 220 80 {}
N 220 140 220 160 {}
N 560 -40 560 80 {}
N 560 140 560 160 {}
N 600 -20 600 80 {}
N 600 140 600 160 {}
N 960 -40 960 80 {}
N 960 140 960 160 {}
N 1000 -20 1000 80 {}
N 1000 140 1000 160 {}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 0 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 260 0 0 {name=p4 lab=EN}
C {opin.sym} 1400 -120 0 0 {name=p5 lab=LP}
C {opin.sym} 1400 -100 0 0 {name=p6 lab=LN}
C {opin.sym} 1400 400 0 0 {name=p7 lab=EQ}
C {opin.sym} 1400 -40 0 0 {name=p8 lab=DOUT}
C {opin.sym} 1400 -20 0 0 {name=p9 lab=DOUTB}
C {iopin.sym} -300 480 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 520 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} -240 480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 520 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {preamp.sym} 0 0 0 0 {name=xpre}
C {lab_pin.sym} -40 -80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {preamp2.sym} 400 0 0 0 {name=xpre2}
C {lab_pin.sym} 360 -80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {eq_latch.sym} 800 20 0 0 {name=xlat}
C {lab_pin.sym} 760 -80 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sr_stage.sym} 1200 -10 0 0 {name=xsr}
C {lab_pin.sym} 1160 -80 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {eq_pulse.sym} 400 300 0 0 {name=xpulse}
C {lab_pin.sym} 360 220 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 380 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 250 -40 0 0 {name=l14 sig_type=std_logic lab=OP}
C {lab_wire.sym} 250 -20 0 0 {name=l15 sig_type=std_logic lab=ON}
C {lab_wire.sym} 650 -40 0 0 {name=l16 sig_type=std_logic lab=OP2}
C {lab_wire.sym} 650 -20 0 0 {name=l17 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1080 0 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 540 320 0 1 {name=l20 sig_type=std_logic lab=PR}
C {lab_pin.sym} -120 20 0 0 {name=l21 sig_type=std_logic lab=PR}
C {lab_pin.sym} 280 20 0 0 {name=l22 sig_type=std_logic lab=PR}
C {lab_wire.sym} 580 280 0 0 {name=l23 sig_type=std_logic lab=EQB}
C {lab_wire.sym} 580 300 0 0 {name=l24 sig_type=std_logic lab=ENB}
C {capa.sym} 160 110 0 0 {name=CWOP
m=1
value=40.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 160 160 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {capa.sym} 220 110 0 0 {name=CWON
m=1
value=40.4f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 220 160 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 560 110 0 0 {name=CWOP2
m=1
value=28.3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 560 160 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {capa.sym} 600 110 0 0 {name=CWON2
m=1
value=28.2f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 600 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {capa.sym} 960 110 0 0 {name=CWLP
m=1
value=5.9f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 960 160 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 110 0 0 {name=CWLN
m=1
value=5.9f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1000 160 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {CWOP, CWON: wire estimates, preamp to preamp2, from the drawn core's extraction (signoff/comparator_core.toml run of 2026-12-26);
CWOP2, CWON2: preamp2 to the latch; CWLP, CWLN: LP and LN} -300 560 0 0 0.15 0.15 {}
T {---------------------------------------------------------------------------
comparator_core_sch  schematic twin of the comparator core
---------------------------------------------------------------------------} -300 -320 0 0 0.3 0.3 {}
T {preamp (gain 4.6) and preamp2 (about 4) ahead of the latch, so that the latch's own mismatch and noise reach the input
divided by their product; eq_pulse makes EQ, EQB and ENB from EN, and PR, which resets both stages' outputs after each decision.} -300 -220 0 0 0.2 0.2 {}
