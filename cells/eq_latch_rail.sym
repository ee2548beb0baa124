v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 -65 15 -65 35 {}
L 4 -65 15 -45 25 {}
L 4 -65 35 -45 25 {}
L 4 -15 15 -15 35 {}
L 4 -15 15 -35 25 {}
L 4 -15 35 -35 25 {}
L 4 -45 25 -35 25 {}
L 4 -75 25 -65 25 {}
L 4 -15 25 -5 25 {}
L 4 -75 25 -75 40 {}
L 4 -75 40 -5 40 {}
L 4 -5 25 -5 40 {}
L 7 -100 -30 -80 -30 {}
T {OP} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=OP dir=in}
L 7 -100 -10 -80 -10 {}
T {ON} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ON dir=in}
L 7 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 7 80 -30 100 -30 {}
T {LP} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=LP dir=out}
L 7 80 -10 100 -10 {}
T {LN} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=LN dir=out}
L 7 80 10 100 10 {}
T {EQ} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=EQ dir=out}
L 7 -40 -70 -40 -50 {}
T {VDD} -36 -46 0 0 0.15 0.15 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
L 7 40 70 40 50 {}
T {VSS} 44 34 0 0 0.15 0.15 {}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
T {------------------------------------------------------------
eq_latch_rail  equalized cross-coupled latch with its EQ pulse
------------------------------------------------------------} -80 90 0 0 0.1 0.1 {}
