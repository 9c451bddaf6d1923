* zr_tap
.subckt zr_tap VDD VSS
.ends zr_tap
