* sg13g2_dfrbp_1 with CLK and D swapped
.subckt sg13g2_dfrbp_1 Q Q_N D CLK RESET_B VDD VSS
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
