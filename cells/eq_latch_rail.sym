v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 7 -100 -60 -80 -60 {}
T {OP} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OP dir=in}
L 7 -100 -40 -80 -40 {}
T {ON} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ON dir=in}
L 7 -100 -20 -80 -20 {}
T {EN} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
L 7 -100 0 -80 0 {}
T {ENB} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ENB dir=in}
L 7 -100 20 -80 20 {}
T {EQ} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EQ dir=in}
L 7 -100 40 -80 40 {}
T {EQB} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EQB dir=in}
L 7 100 -60 80 -60 {}
T {LP} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=LP dir=out}
L 7 100 -40 80 -40 {}
T {LN} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=LN dir=out}
L 7 -40 -100 -40 -80 {}
T {VDD} -36 -76 0 0 0.15 0.15 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
L 7 40 100 40 80 {}
T {VSS} 44 64 0 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {------------------------------------------------------------
eq_latch_rail  rail-precharged twin of eq_latch (datasheet only)
------------------------------------------------------------} -80 120 0 0 0.1 0.1 {}
