v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -60 {}
L 4 -80 70 80 40 {}
L 4 -80 -70 -80 70 {}
L 4 80 -60 80 40 {}
L 7 -100 -50 -80 -50 {}
T {INP} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=INP dir=in}
L 7 -100 -30 -80 -30 {}
T {INN} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INN dir=in}
L 7 -100 -10 -80 -10 {}
T {VBP} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBP dir=in}
L 7 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 7 80 -50 100 -50 {}
T {LP} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=LP dir=out}
L 7 80 -30 100 -30 {}
T {LN} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=LN dir=out}
L 7 80 -10 100 -10 {}
T {EQ} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=EQ dir=out}
L 7 80 10 100 10 {}
T {DOUT} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=DOUT dir=out}
L 7 80 30 100 30 {}
T {DOUTB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=DOUTB dir=out}
L 7 -40 -90 -40 -67.5 {}
T {VDD} -36 -66 0 0 0.15 0.15 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=VDD dir=inout}
L 7 40 90 40 47.5 {}
T {VSS} 44 54 0 0 0.15 0.15 {}
B 5 37.5 87.5 42.5 92.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {------------------------------------------------------------
comparator_core  preamp, equalized latch and output stage
------------------------------------------------------------} -80 110 0 0 0.1 0.1 {}
