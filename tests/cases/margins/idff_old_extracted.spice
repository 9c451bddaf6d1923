* zr_idff_1 as first drawn, with the storage inverter on Q
.subckt zr_idff_1 D CLK CTL RESET_B Q ERR VDD VSS
X0 VDD sn Q VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.154p ps=1.14u w=0.7u l=0.13u pre_layout=0
X1 Q sn VDD VDD sg13_lv_pmos ad=0.133p pd=1.08u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X2 vvss D tn VSS sg13_lv_nmos ad=0.2575p pd=1.515u as=0.355p ps=1.71u w=1u l=0.13u pre_layout=0
X3 VDD sn Q VDD sg13_lv_pmos ad=0.12425p pd=1.11u as=0.133p ps=1.08u w=0.7u l=0.13u pre_layout=0
X4 ckp ckn VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X5 Q sn vvss VSS sg13_lv_nmos ad=0.4p pd=2.8u as=0.2575p ps=1.515u w=1u l=0.13u pre_layout=0
X6 tp ckn sn VDD sg13_lv_pmos ad=0.2485p pd=1.41u as=0.4165p ps=2.59u w=0.7u l=0.13u pre_layout=0
X7 ckp ckn VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X8 VDD CLK ckn VDD sg13_lv_pmos ad=0.1695p pd=1.73u as=0.102p ps=0.98u w=0.3u l=0.13u pre_layout=0
X9 ckn CLK nc VSS sg13_lv_nmos ad=0.25425p pd=2.03u as=0.153p ps=1.13u w=0.45u l=0.13u pre_layout=0
X10 fn ckn sn VSS sg13_lv_nmos ad=45.375f pd=0.755u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X11 ERR errn VDD VDD sg13_lv_pmos ad=0.5452p pd=3.04u as=0.5452p ps=3.04u w=0.94u l=0.13u pre_layout=0
X12 errn vvss VSS VSS sg13_lv_nmos ad=0.58p pd=3.16u as=0.3775p ps=1.755u w=1u l=0.13u pre_layout=0
X13 ERR errn VSS VSS sg13_lv_nmos ad=0.261p pd=2.06u as=0.261p ps=2.06u w=0.45u l=0.13u pre_layout=0
X14 fr Q fn VSS sg13_lv_nmos ad=67.49999f pd=1.05u as=45.375f ps=0.755u w=0.15u l=0.13u pre_layout=0
X15 ckn RESET_B VDD VDD sg13_lv_pmos ad=0.102p pd=0.98u as=0.1245p ps=1.43u w=0.3u l=0.13u pre_layout=0
X16 nc RESET_B VSS VSS sg13_lv_nmos ad=0.153p pd=1.13u as=0.18675p ps=1.73u w=0.45u l=0.13u pre_layout=0
X17 tn ckp sn VSS sg13_lv_nmos ad=0.355p pd=1.71u as=0.595p ps=3.19u w=1u l=0.13u pre_layout=0
X18 fp Q VDD VDD sg13_lv_pmos ad=33f pd=0.59u as=0.12425p ps=1.11u w=0.15u l=0.13u pre_layout=0
X19 errn vvss VDD VDD sg13_lv_pmos ad=0.10425p pd=1.39u as=0.10425p ps=1.39u w=0.15u l=0.5u pre_layout=0
X20 sn ckp fp VDD sg13_lv_pmos ad=56.25f pd=0.71u as=33f ps=0.59u w=0.15u l=0.13u pre_layout=0
X21 VDD RESET_B sn VDD sg13_lv_pmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X22 VDD D tp VDD sg13_lv_pmos ad=0.18025p pd=1.215u as=0.2485p ps=1.41u w=0.7u l=0.13u pre_layout=0
X23 Q sn VDD VDD sg13_lv_pmos ad=0.154p pd=1.14u as=0.18025p ps=1.215u w=0.7u l=0.13u pre_layout=0
X24 VSS RESET_B fr VSS sg13_lv_nmos ad=0.14475p pd=1.93u as=67.49999f ps=1.05u w=0.15u l=0.13u pre_layout=0
X25 VSS CTL vvss VSS sg13_lv_nmos ad=0.3775p pd=1.755u as=0.475p ps=2.95u w=1u l=0.13u pre_layout=0
Cw9 D Q 1.1821e-16
Cw22 Q RESET_B 6.856e-17
Cw23 Q VDD 5.2919e-16
Cw24 Q VSS 2.3508e-16
Cw25 Q ckn 1.1091e-16
Cw26 Q ckp 2.928e-16
Cw27 Q sn 5.5432e-16
Cw28 Q vvss 9.99e-17
.ends zr_idff_1
