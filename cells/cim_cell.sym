v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 -120 30 -100 30 {}
L 4 100 -60 120 -60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=WWL dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=WBL dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=WBLB dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=RWL dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=P dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 40 -110 0 0 0.2 0.2 {}
T {WWL} -95 -67.5 0 0 0.15 0.15 {}
T {WBL} -95 -37.5 0 0 0.15 0.15 {}
T {WBLB} -95 -7.5 0 0 0.15 0.15 {}
T {RWL} -95 22.5 0 0 0.15 0.15 {}
T {P} 85 -67.5 0 0 0.15 0.15 {}
T {VDD} 5 -77.5 0 0 0.15 0.15 {}
T {VSS} 5 62.5 0 0 0.15 0.15 {}
T {------------------------------------------------------------
cim_cell  8T weight cell and plate driver
------------------------------------------------------------} -100 120 0 0 0.1 0.1 {}
