* ---------------------------------------------------------------------------
* cim_array  sixteen weight cells on one column line
* ---------------------------------------------------------------------------

.subckt cim_array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WBL WBLB RSTC CL VDD VSS

* ------------------------------- weight cells -------------------------------

Xcell0  WWL0  WBL WBLB RWL0  CL VDD VSS cim_cell
Xcell1  WWL1  WBL WBLB RWL1  CL VDD VSS cim_cell
Xcell2  WWL2  WBL WBLB RWL2  CL VDD VSS cim_cell
Xcell3  WWL3  WBL WBLB RWL3  CL VDD VSS cim_cell
Xcell4  WWL4  WBL WBLB RWL4  CL VDD VSS cim_cell
Xcell5  WWL5  WBL WBLB RWL5  CL VDD VSS cim_cell
Xcell6  WWL6  WBL WBLB RWL6  CL VDD VSS cim_cell
Xcell7  WWL7  WBL WBLB RWL7  CL VDD VSS cim_cell
Xcell8  WWL8  WBL WBLB RWL8  CL VDD VSS cim_cell
Xcell9  WWL9  WBL WBLB RWL9  CL VDD VSS cim_cell
Xcell10 WWL10 WBL WBLB RWL10 CL VDD VSS cim_cell
Xcell11 WWL11 WBL WBLB RWL11 CL VDD VSS cim_cell
Xcell12 WWL12 WBL WBLB RWL12 CL VDD VSS cim_cell
Xcell13 WWL13 WBL WBLB RWL13 CL VDD VSS cim_cell
Xcell14 WWL14 WBL WBLB RWL14 CL VDD VSS cim_cell
Xcell15 WWL15 WBL WBLB RWL15 CL VDD VSS cim_cell

* --------------------------------- padding ---------------------------------
* 23 units and the two MIMs of the half unit: the line then carries the same
* MIM as RL (31 bit units, the switched half unit and 8 padding units). First
* pin c0 is the top plate, on the line; bottom plates sit on VSS.

Xpad0  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad1  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad2  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad3  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad4  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad5  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad6  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad7  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad8  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad9  CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad10 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad11 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad12 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad13 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad14 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad15 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad16 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad17 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad18 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad19 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad20 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad21 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xpad22 CL VSS sky130_fd_pr__cap_mim_m3_1 W=2    L=2    MF=1 m=1
Xhalff CL VSS sky130_fd_pr__cap_mim_m3_1 W=1.0  L=3.95 MF=1 m=1
Xhalfr CL VSS sky130_fd_pr__cap_mim_m3_1 W=1.4  L=1.4  MF=1 m=1

* ---------------------------------- reset ----------------------------------
Xreset CL RSTC VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* ------------------------------ wire estimates ------------------------------
* CL: 64 um of met4 over the plates, 0.125 fF/um; RL's twin wire in ref_dac
* carries the same 8 fF. Bit lines: 64 um of met2 at 0.12 fF/um each.
Cwire_cl    CL   VSS 8f
Cwire_wbl   WBL  VSS 7.7f
Cwire_wblb  WBLB VSS 7.7f

.ends cim_array
