* zr_idff_1 with Q and ERR swapped
.subckt zr_idff_1 D CLK CTL RESET_B ERR Q VDD VSS
XMNT0 tn D vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNS Q sn vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMND errn vvss VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends zr_idff_1
