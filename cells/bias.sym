v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
A 4 40 10 12 0 360 {}
L 4 40 2 40 18 {}
L 4 36 14 40 18 {}
L 4 44 14 40 18 {}
L 7 -100 -20 -80 -20 {}
T {IBIAS} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in}
L 7 -100 0 -80 0 {}
T {RUN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RUN dir=in}
L 7 80 -20 100 -20 {}
T {VBP} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
L 7 -40 -60 -40 -40 {}
T {VDD} -36 -36 0 0 0.15 0.15 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDD dir=inout}
L 7 40 60 40 40 {}
T {VSS} 44 24 0 0 0.15 0.15 {}
B 5 37.5 57.5 42.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -60 0 0 0.2 0.2 {}
T {------------------------------------------------------------
bias  preamp tail bias with RUN gating
------------------------------------------------------------} -80 80 0 0 0.1 0.1 {}
