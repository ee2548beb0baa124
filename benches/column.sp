* ---------------------------------------------------------------------------
* column  whole column on the drawn comparator core, RTL control
* ---------------------------------------------------------------------------

.subckt column_comparator INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS
Xcore INP INN VBP EN LP LN EQ DOUT DOUTB VDD VSS comparator_core
.ends column_comparator

.include column_body.sp

.end
