* ---------------------------------------------------------------------------
* column_schematic  whole column on the schematic comparator core
* ---------------------------------------------------------------------------

.subckt column_comparator INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
Xcore INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS comparator_core_sch
.ends column_comparator

.include column_body.sp

.end
