v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 100 -140 100 140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -90 -100 -90 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 -120 90 -100 90 {}
L 4 100 -120 120 -120 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=D0 dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=D1 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D2 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=D3 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D4 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=DH dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=RSTC dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=RL dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 40 -170 0 0 0.2 0.2 {}
T {D0} -95 -127.5 0 0 0.15 0.15 {}
T {D1} -95 -97.5 0 0 0.15 0.15 {}
T {D2} -95 -67.5 0 0 0.15 0.15 {}
T {D3} -95 -37.5 0 0 0.15 0.15 {}
T {D4} -95 -7.5 0 0 0.15 0.15 {}
T {DH} -95 22.5 0 0 0.15 0.15 {}
T {RSTC} -95 82.5 0 0 0.15 0.15 {}
T {RL} 80 -127.5 0 0 0.15 0.15 {}
T {VDD} 5 -137.5 0 0 0.15 0.15 {}
T {VSS} 5 122.5 0 0 0.15 0.15 {}
