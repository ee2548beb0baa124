v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -40 {}
L 4 -80 50 80 0 {}
L 4 -80 -50 -80 50 {}
L 4 80 -40 80 0 {}
L 7 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 7 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
L 7 -100 10 -80 10 {}
T {VBP} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in}
L 7 80 -30 100 -30 {}
T {OP} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OP dir=out}
L 7 80 -10 100 -10 {}
T {ON} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ON dir=out}
L 7 -40 -70 -40 -47.5 {}
T {VDD} -36 -46 0 0 0.15 0.15 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDD dir=inout}
L 7 40 70 40 12.5 {}
T {VSS} 44 34 0 0 0.15 0.15 {}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
T {------------------------------------------------------------
preamp  PMOS-input preamp with diode and cross-coupled loads
------------------------------------------------------------} -80 90 0 0 0.1 0.1 {}
