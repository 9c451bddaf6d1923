* zr_eclk_1
.subckt zr_eclk_1 CLK CKL CTL PCK VDD VSS

* DELAY LINE  long-channel inverters, taps after the fourth and sixth stage
XMPD1 d1 CLK VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND1 d1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1
XMPD2 d2 d1 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND2 d2 d1 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1
XMPD3 d3 d2 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND3 d3 d2 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1
XMPD4 d4 d3 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND4 d4 d3 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1
XMPD5 d5 d4 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND5 d5 d4 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1
XMPD6 d6 d5 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
XMND6 d6 d5 VSS VSS sg13_lv_nmos w=0.30u l=0.20u ng=1

* CTL  NAND of CLK and the fourth tap
* CLK is at the bottom of the NMOS stack. With d4 there, nf floats once d4 falls after CLK, the CLK gate
* couples it below VSS, and CTL leaks into it for several ns.
XMPF0A CTL CLK VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPF0B CTL CLK VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPF1A CTL d4 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPF1B CTL d4 VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNF0A CTL d4 nf VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNF0B CTL d4 nf VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNF1A nf CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XMNF1B nf CLK VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1

* CKL  OR of CLK and the fourth tap
XMPL0 lp CLK VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPL1 ckln d4 lp VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNL0 ckln CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMNL1 ckln d4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMPL2 CKL ckln VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPL3 CKL ckln VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNL2 CKL ckln VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMNL3 CKL ckln VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1

* PCK  OR of CLK and the sixth tap
XMPP0 pp CLK VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPP1 pckn d6 pp VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNP0 pckn CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMNP1 pckn d6 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XMPP2 PCK pckn VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMPP3 PCK pckn VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1
XMNP2 PCK pckn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMNP3 PCK pckn VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
.ends zr_eclk_1
