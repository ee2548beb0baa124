v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 7 100 -40 80 -40 {}
T {EQ} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=EQ dir=out}
L 7 100 -20 80 -20 {}
T {EQB} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=EQB dir=out}
L 7 100 0 80 0 {}
T {ENB} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ENB dir=out}
L 7 100 20 80 20 {}
T {PR} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=PR dir=out}
L 7 -40 -80 -40 -60 {}
T {VDD} -36 -56 0 0 0.15 0.15 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
L 7 40 80 40 60 {}
T {VSS} 44 44 0 0 0.15 0.15 {}
B 5 37.5 77.5 42.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {------------------------------------------------------------
eq_pulse  EQ pulse, its complement and the preamp reset
------------------------------------------------------------} -80 100 0 0 0.1 0.1 {}
