* zr_idff_1 with an output stage but no gate capacitor on qi
.subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS
X0 VDD D tp VDD sg13_lv_pmos ad=0.23005p pd=1.455u as=0.3337p ps=1.65u w=0.94u l=0.13u pre_layout=0
X1 vvss D tn VSS sg13_lv_nmos ad=0.2575p pd=1.515u as=0.355p ps=1.71u w=1u l=0.13u pre_layout=0
X2 ckp ckn VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X3 qi sn vvss VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2575p ps=1.515u w=1u l=0.13u pre_layout=0
X4 ckp ckn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 VDD CLK ckn VDD sg13_lv_pmos ad=0.1695p pd=1.73u as=0.102p ps=0.98u w=0.3u l=0.13u pre_layout=0
X6 VDD sn Q VDD sg13_lv_pmos ad=0.238p pd=2.08u as=0.16275p ps=1.165u w=0.7u l=0.13u pre_layout=0
X7 ckn CLK nc VSS sg13_lv_nmos ad=0.25425p pd=2.03u as=0.153p ps=1.13u w=0.45u l=0.13u pre_layout=0
X8 fn ckn sn VSS sg13_lv_nmos ad=45.375f pd=0.755u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X9 ERR errn VDD VDD sg13_lv_pmos ad=0.5452p pd=3.04u as=0.5452p ps=3.04u w=0.94u l=0.13u pre_layout=0
X10 errn vvss VSS VSS sg13_lv_nmos ad=0.58p pd=3.16u as=0.3775p ps=1.755u w=1u l=0.13u pre_layout=0
X11 tp ckn sn VDD sg13_lv_pmos ad=0.3337p pd=1.65u as=0.5593p ps=3.07u w=0.94u l=0.13u pre_layout=0
X12 ERR errn VSS VSS sg13_lv_nmos ad=0.261p pd=2.06u as=0.261p ps=2.06u w=0.45u l=0.13u pre_layout=0
X13 fr qi fn VSS sg13_lv_nmos ad=67.49999f pd=1.05u as=45.375f ps=0.755u w=0.15u l=0.13u pre_layout=0
X14 ckn RESET_B VDD VDD sg13_lv_pmos ad=0.102p pd=0.98u as=0.1245p ps=1.43u w=0.3u l=0.13u pre_layout=0
X15 nc RESET_B VSS VSS sg13_lv_nmos ad=0.153p pd=1.13u as=0.18675p ps=1.73u w=0.45u l=0.13u pre_layout=0
X16 tn ckp sn VSS sg13_lv_nmos ad=0.355p pd=1.71u as=0.595p ps=3.19u w=1u l=0.13u pre_layout=0
X17 Q sn VDD VDD sg13_lv_pmos ad=0.16275p pd=1.165u as=0.2975p ps=2.25u w=0.7u l=0.13u pre_layout=0
X18 fp qi VDD VDD sg13_lv_pmos ad=33f pd=0.59u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X19 errn vvss VDD VDD sg13_lv_pmos ad=0.10425p pd=1.39u as=0.10425p ps=1.39u w=0.15u l=0.5u pre_layout=0
X20 sn ckp fp VDD sg13_lv_pmos ad=56.25f pd=0.71u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X21 VDD RESET_B sn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X22 Q sn VSS VSS sg13_lv_nmos ad=0.2975p pd=2.25u as=0.21375p ps=1.465u w=0.7u l=0.13u pre_layout=0
X23 qi sn VDD VDD sg13_lv_pmos ad=0.28p pd=2.2u as=0.23005p ps=1.455u w=0.7u l=0.13u pre_layout=0
X24 VSS RESET_B fr VSS sg13_lv_nmos ad=0.14475p pd=1.93u as=67.49999f ps=1.05u w=0.15u l=0.13u pre_layout=0
X26 VSS CTL vvss VSS sg13_lv_nmos ad=0.3775p pd=1.755u as=0.475p ps=2.95u w=1u l=0.13u pre_layout=0
Cw1 Q sn 1e-16
Cw2 sn VDD 2.0e-16
Cw3 qi sn 0.3f
* a coupling that touches none of the three nets
Cw4 ckn ckp 1e-15
Cw5 qi VSS 4e-16
Cw6 Q VSS 0.5fF
Cw7 RESET_B sn
+ 6e-16
.ends zr_idff_1
