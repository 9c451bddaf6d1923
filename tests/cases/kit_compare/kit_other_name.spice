* the kit register under another name
.subckt sg13g2_dfrbp_2 Q Q_N CLK D RESET_B VDD VSS
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
