* a clock generator under another name
.subckt zr_eclk_2 CLK CKL CTL PCK VDD VSS
XMNF0 CTL CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
.ends zr_eclk_2
