* zr_idff_1 with the virtual ground renamed
.subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS
XMNT0 tn D vgnd VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNS qi sn vgnd VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNK vgnd CTL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMND errn vgnd VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends zr_idff_1
