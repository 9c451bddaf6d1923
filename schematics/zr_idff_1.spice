* zr_idff_1
.subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS

* LOCAL CLOCK  held closed while RESET_B is low
XMPC0 ckn CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPC1 ckn RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNC0 ckn CLK nc VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMNC1 nc RESET_B VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMPC2 ckp ckn VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNC2 ckp ckn VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* INPUT TRISTATE  NMOS stack on the virtual ground
XMPT0 tp D VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPT1 sn ckn tp VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNT1 sn ckp tn VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNT0 tn D vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* STORAGE INVERTER  drives qi, which only closes the feedback, so no load on Q reaches vvss
XMNS qi sn vvss VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMPS qi sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1

* qi charge for a falling D in the window, a gate on VSS rather than a wide storage PMOS on sn
XMCQ VSS qi VSS VSS sg13_lv_nmos w=1.00u l=0.35u ng=1

* OUTPUT STAGE  on VSS
XMNO Q sn VSS VSS sg13_lv_nmos w=0.70u l=0.13u ng=1
XMPO0 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XMPO1 Q sn VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1

* FEEDBACK  holds sn while the local clock is closed, cut by RESET_B
XMPF0 fp qi VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPF1 sn ckp fp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMNF1 sn ckn fn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNF0 fn qi fr VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNR fr RESET_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPR sn RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* DETECTOR  footer and skewed inverter
XMNK vvss CTL VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMND errn vvss VSS VSS sg13_lv_nmos w=1.00u l=0.30u ng=1
XMPD errn vvss VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1

* ERROR OUTPUT  three inverters, errn to e1 to e2 to ERR
* The first has a weak NMOS and switches high, so that a slowly falling errn still gives a full ERR pulse.
XMNE0 e1 errn VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPE0 e1 errn VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNE1 e2 e1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPE1 e2 e1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNE2 ERR e2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPE2 ERR e2 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
.ends zr_idff_1
