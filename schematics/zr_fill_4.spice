* zr_fill_4
.subckt zr_fill_4 VDD VSS
.ends zr_fill_4
