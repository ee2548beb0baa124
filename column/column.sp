* ---------------------------------------------------------------------------
* column  weight array, reference DAC, bias and comparator
* ---------------------------------------------------------------------------

.subckt column RSTC RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 DAC0 DAC1 DAC2 DAC3 DAC4 DH EN WWL0 WWL1 WWL2
+ WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL
+ WBLB RUN IBIAS DOUT VDD VDD_BUF VSS

* The comparator is a subcircuit named column_comparator that each deck
* defines, so one netlist serves the drawn core and its schematic.

* --------------------------------- blocks ----------------------------------

Xarray WWL0_BUF WWL1_BUF WWL2_BUF WWL3_BUF WWL4_BUF WWL5_BUF WWL6_BUF WWL7_BUF
+ WWL8_BUF WWL9_BUF WWL10_BUF WWL11_BUF WWL12_BUF WWL13_BUF WWL14_BUF
+ WWL15_BUF RWL0_BUF RWL1_BUF RWL2_BUF RWL3_BUF RWL4_BUF RWL5_BUF RWL6_BUF
+ RWL7_BUF RWL8_BUF RWL9_BUF RWL10_BUF RWL11_BUF RWL12_BUF RWL13_BUF RWL14_BUF
+ RWL15_BUF WBL_BUF WBLB_BUF RSTC_BUF CL VDD VSS cim_array
Xdac        DAC0_BUF DAC1_BUF DAC2_BUF DAC3_BUF DAC4_BUF DH_BUF RSTC_BUF RL VDD VSS
+           ref_dac
Xbias       IBIAS RUN_BUF VBP VDD VSS bias
Xcomparator CL RL VBP EN_BUF LP LN EQ DOUT_CORE DOUTB_CORE VDD VSS column_comparator

* ------------------------------ line drivers -------------------------------
* One kit buffer on every logic output that reaches an analog net

Xdrive_rstc  RSTC       VSS VSS VDD_BUF VDD_BUF RSTC_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl0  RWL0       VSS VSS VDD_BUF VDD_BUF RWL0_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl1  RWL1       VSS VSS VDD_BUF VDD_BUF RWL1_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl2  RWL2       VSS VSS VDD_BUF VDD_BUF RWL2_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl3  RWL3       VSS VSS VDD_BUF VDD_BUF RWL3_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl4  RWL4       VSS VSS VDD_BUF VDD_BUF RWL4_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl5  RWL5       VSS VSS VDD_BUF VDD_BUF RWL5_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl6  RWL6       VSS VSS VDD_BUF VDD_BUF RWL6_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl7  RWL7       VSS VSS VDD_BUF VDD_BUF RWL7_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl8  RWL8       VSS VSS VDD_BUF VDD_BUF RWL8_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl9  RWL9       VSS VSS VDD_BUF VDD_BUF RWL9_BUF   sky130_fd_sc_hd__buf_1
Xdrive_rwl10 RWL10      VSS VSS VDD_BUF VDD_BUF RWL10_BUF  sky130_fd_sc_hd__buf_1
Xdrive_rwl11 RWL11      VSS VSS VDD_BUF VDD_BUF RWL11_BUF  sky130_fd_sc_hd__buf_1
Xdrive_rwl12 RWL12      VSS VSS VDD_BUF VDD_BUF RWL12_BUF  sky130_fd_sc_hd__buf_1
Xdrive_rwl13 RWL13      VSS VSS VDD_BUF VDD_BUF RWL13_BUF  sky130_fd_sc_hd__buf_1
Xdrive_rwl14 RWL14      VSS VSS VDD_BUF VDD_BUF RWL14_BUF  sky130_fd_sc_hd__buf_1
Xdrive_rwl15 RWL15      VSS VSS VDD_BUF VDD_BUF RWL15_BUF  sky130_fd_sc_hd__buf_1
Xdrive_dac0  DAC0       VSS VSS VDD_BUF VDD_BUF DAC0_BUF   sky130_fd_sc_hd__buf_1
Xdrive_dac1  DAC1       VSS VSS VDD_BUF VDD_BUF DAC1_BUF   sky130_fd_sc_hd__buf_1
Xdrive_dac2  DAC2       VSS VSS VDD_BUF VDD_BUF DAC2_BUF   sky130_fd_sc_hd__buf_1
Xdrive_dac3  DAC3       VSS VSS VDD_BUF VDD_BUF DAC3_BUF   sky130_fd_sc_hd__buf_1
Xdrive_dac4  DAC4       VSS VSS VDD_BUF VDD_BUF DAC4_BUF   sky130_fd_sc_hd__buf_1
Xdrive_dh    DH         VSS VSS VDD_BUF VDD_BUF DH_BUF     sky130_fd_sc_hd__buf_1
Xdrive_en    EN         VSS VSS VDD_BUF VDD_BUF EN_BUF     sky130_fd_sc_hd__buf_2
Xdrive_wwl0  WWL0       VSS VSS VDD_BUF VDD_BUF WWL0_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl1  WWL1       VSS VSS VDD_BUF VDD_BUF WWL1_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl2  WWL2       VSS VSS VDD_BUF VDD_BUF WWL2_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl3  WWL3       VSS VSS VDD_BUF VDD_BUF WWL3_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl4  WWL4       VSS VSS VDD_BUF VDD_BUF WWL4_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl5  WWL5       VSS VSS VDD_BUF VDD_BUF WWL5_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl6  WWL6       VSS VSS VDD_BUF VDD_BUF WWL6_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl7  WWL7       VSS VSS VDD_BUF VDD_BUF WWL7_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl8  WWL8       VSS VSS VDD_BUF VDD_BUF WWL8_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl9  WWL9       VSS VSS VDD_BUF VDD_BUF WWL9_BUF   sky130_fd_sc_hd__buf_1
Xdrive_wwl10 WWL10      VSS VSS VDD_BUF VDD_BUF WWL10_BUF  sky130_fd_sc_hd__buf_1
Xdrive_wwl11 WWL11      VSS VSS VDD_BUF VDD_BUF WWL11_BUF  sky130_fd_sc_hd__buf_1
Xdrive_wwl12 WWL12      VSS VSS VDD_BUF VDD_BUF WWL12_BUF  sky130_fd_sc_hd__buf_1
Xdrive_wwl13 WWL13      VSS VSS VDD_BUF VDD_BUF WWL13_BUF  sky130_fd_sc_hd__buf_1
Xdrive_wwl14 WWL14      VSS VSS VDD_BUF VDD_BUF WWL14_BUF  sky130_fd_sc_hd__buf_1
Xdrive_wwl15 WWL15      VSS VSS VDD_BUF VDD_BUF WWL15_BUF  sky130_fd_sc_hd__buf_1
* bit lines: 16 access junctions and 64 um of wire, written against the
* cell pull-ups at the slow-NMOS corner
Xdrive_wbl   WBL        VSS VSS VDD_BUF VDD_BUF WBL_BUF    sky130_fd_sc_hd__buf_4
Xdrive_wblb  WBLB       VSS VSS VDD_BUF VDD_BUF WBLB_BUF   sky130_fd_sc_hd__buf_4
Xdrive_run   RUN        VSS VSS VDD_BUF VDD_BUF RUN_BUF    sky130_fd_sc_hd__buf_1

* ----------------------------- decision output -----------------------------
* DOUTB gets the same gate as DOUT so the output stage sees equal loads

Xsense_dout  DOUT_CORE  VSS VSS VDD_BUF VDD_BUF DOUT       sky130_fd_sc_hd__buf_1
Xsense_doutb DOUTB_CORE VSS VSS VDD_BUF VDD_BUF DOUTB_BUF  sky130_fd_sc_hd__buf_1

* ----------------------------- wire estimates ------------------------------
* Logic block to the column edge, met2 at 0.1 fF/um: RSTC 80 um (array and
* DAC), EN 40 um, DAC and DH 30 um, RUN and DOUT 40 um, word lines 10 um

Cwire_rstc      RSTC_BUF   VSS 8f
Cwire_dac0      DAC0_BUF   VSS 3f
Cwire_dac1      DAC1_BUF   VSS 3f
Cwire_dac2      DAC2_BUF   VSS 3f
Cwire_dac3      DAC3_BUF   VSS 3f
Cwire_dac4      DAC4_BUF   VSS 3f
Cwire_dh        DH_BUF     VSS 3f
Cwire_en        EN_BUF     VSS 4f
Cwire_run       RUN_BUF    VSS 4f
Cwire_dout      DOUT       VSS 4f
Cwire_rwl0      RWL0_BUF   VSS 1f
Cwire_rwl1      RWL1_BUF   VSS 1f
Cwire_rwl2      RWL2_BUF   VSS 1f
Cwire_rwl3      RWL3_BUF   VSS 1f
Cwire_rwl4      RWL4_BUF   VSS 1f
Cwire_rwl5      RWL5_BUF   VSS 1f
Cwire_rwl6      RWL6_BUF   VSS 1f
Cwire_rwl7      RWL7_BUF   VSS 1f
Cwire_rwl8      RWL8_BUF   VSS 1f
Cwire_rwl9      RWL9_BUF   VSS 1f
Cwire_rwl10     RWL10_BUF  VSS 1f
Cwire_rwl11     RWL11_BUF  VSS 1f
Cwire_rwl12     RWL12_BUF  VSS 1f
Cwire_rwl13     RWL13_BUF  VSS 1f
Cwire_rwl14     RWL14_BUF  VSS 1f
Cwire_rwl15     RWL15_BUF  VSS 1f
Cwire_wwl0      WWL0_BUF   VSS 1f
Cwire_wwl1      WWL1_BUF   VSS 1f
Cwire_wwl2      WWL2_BUF   VSS 1f
Cwire_wwl3      WWL3_BUF   VSS 1f
Cwire_wwl4      WWL4_BUF   VSS 1f
Cwire_wwl5      WWL5_BUF   VSS 1f
Cwire_wwl6      WWL6_BUF   VSS 1f
Cwire_wwl7      WWL7_BUF   VSS 1f
Cwire_wwl8      WWL8_BUF   VSS 1f
Cwire_wwl9      WWL9_BUF   VSS 1f
Cwire_wwl10     WWL10_BUF  VSS 1f
Cwire_wwl11     WWL11_BUF  VSS 1f
Cwire_wwl12     WWL12_BUF  VSS 1f
Cwire_wwl13     WWL13_BUF  VSS 1f
Cwire_wwl14     WWL14_BUF  VSS 1f
Cwire_wwl15     WWL15_BUF  VSS 1f

.ends column
