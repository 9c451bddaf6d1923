* zr_fill_1
.subckt zr_fill_1 VDD VSS
.ends zr_fill_1
