* zr_idff_1 with Q on the storage inverter
.subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS

* LOCAL CLOCK  held closed while RESET_B is low
XMPC0 ckn CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPC1 ckn RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNC0 ckn CLK nc VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMNC1 nc RESET_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPC2 ckp ckn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNC2 ckp ckn VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* INPUT TRISTATE  NMOS stack on the virtual ground
XMPT0 tp D VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPT1 sn ckn tp VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMNT1 sn ckp tn VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNT0 tn D vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* STORAGE INVERTER  wide PMOS so that a falling D is flagged with no load on Q
XMNS Q sn vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMPS0 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPS1 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPS2 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPS3 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1

* FEEDBACK  holds sn while the local clock is closed, cut by RESET_B
XMPF0 fp Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPF1 sn ckp fp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMNF1 sn ckn fn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNF0 fn Q fr VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNR fr RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPR sn RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* DETECTOR  footer and skewed inverter
XMNK vvss CTL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMND errn vvss VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMPD errn vvss VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1

* ERROR OUTPUT
XMNE ERR errn VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPE ERR errn VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
.ends zr_idff_1
